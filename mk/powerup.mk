POWERUP_CONFIG := signoff/powerup/vinlog_powerup.toml
POWERUP_CORNERS := tt slow fast
POWERUP_TABLES := $(POWERUP_CORNERS:%=$(BUILD)/powerup/%/spec/table.md)

.PHONY: powerup

# the whole circuit from a supply ramp at 0 V, with RST_N held for the wait;
# run with make -j3 powerup, two sensors at a time at each corner
powerup: $(POWERUP_TABLES)
	python3 doc/powerup.py $(BUILD)/powerup "make powerup at commit $$(git rev-parse --short HEAD)" \
	  > $(BUILD)/powerup.rst
	mv $(BUILD)/powerup.rst doc/powerup.rst

$(BUILD)/powerup/%/spec/table.md: | build
	@mkdir -p $(BUILD)/powerup
	signoff sim $(POWERUP_CONFIG) powerup --corner $* -j 2 \
	  --out $(BUILD)/powerup/$* > $(BUILD)/powerup/$*.log 2>&1 || \
	  echo "powerup at $*: signoff sim exited with $$?" >> $(BUILD)/powerup/$*.log
	@test -f $@ || { echo "powerup at $* wrote no table" >&2; exit 1; }
