CROSSINGS_CONFIG := signoff/crossings/vinlog_crossings.toml
CROSSINGS := ss_cold_high ff_hot_low ss_rc_low ff_rc_high fs_hot_low sf_cold_low
CROSSING_BENCHES := ranging settle leakage compliance gbuf_loop amp amp_loop latch_offset logcal idac
# mismatch samples only where every row of the bench takes them
CROSSING_SAMPLED := latch_offset idac
CROSSING_TABLES := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),\
	$(BUILD)/crossings/$(bench)/$(corner)/spec/table.md))

.PHONY: crossings

# each bench once at each crossing, four seeds where its rows take samples; run with
# make -j4 crossings, which keeps up to eight simulations going
crossings: $(CROSSING_TABLES)
	python3 doc/crossings.py $(BUILD)/crossings "make -j4 crossings at commit $$(git rev-parse --short HEAD)" \
	  > doc/crossings.rst

$(BUILD)/crossings/%/spec/table.md: | build
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	extra=$$([ $$bench = ranging ] && echo "--at rsensor=1e4,1e7"); \
	samples=$$(case " $(CROSSING_SAMPLED) " in *" $$bench "*) echo 4;; *) echo 0;; esac); \
	mkdir -p $(BUILD)/crossings/$$bench; \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples $$samples -j 2 $$extra \
	  --out $(BUILD)/crossings/$$bench/$$corner > $(BUILD)/crossings/$$bench/$$corner.log 2>&1 || \
	  echo "$$bench at $$corner: signoff sim exited with $$?" >> $(BUILD)/crossings/$$bench/$$corner.log; \
	test -f $@ || { echo "$$bench at $$corner wrote no table" >&2; exit 1; }
