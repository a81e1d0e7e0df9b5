# vinlog

vinlog is a resistance-to-digital front end in SKY130 1.8 V devices. It
measures a resistive gas or pressure sensor of 10 kOhm to 10 MOhm at 1.2 kS/s
and hands a microcontroller a sub-range code (RANGE) and a scaled voltage
(VOUT, 0.4 to 1.2 V) for its own ADC; the microcontroller recovers the sensor
as R = VOUT / (G(g) I(c)). A cascoded PMOS current DAC excites the sensor with
one of five currents (25.6, 6.4, 1.6, 0.4 and 0.1 uA), a metastability latch
reads the logarithm of the drop to pick one of 15 sub-ranges in one sample, and
a switched-capacitor amplifier scales the drop by 2.0, 1.43 or 1.0. It works
from 1.62 to 1.98 V and from -40 to 85 C.

The architecture follows Choi, Gu, Blaauw and Sylvester, "Wide Input Range
1.7 uW 1.2kS/s Resistive Sensor Interface Circuit with 1 cycle/sample
Logarithmic Sub-Ranging". The design reference is doc/design.rst.

```
             VDD                                  IBIAS  VCAL
              |                                     |      |
      +-------+--------+        +------------+      |      |
      | vinlog_idac    |<--VB---| vinlog_bias|<-----+      |
      | 256 x 100 nA   |        | VB buffer, |--VCM----+   |
      +-------+--------+        | VCM, bias  |--ILAT-+ |   |
              |                 +------------+  IOTA | |   |
   SENSE_P ---+-----------------------+---------+    | |   |
      |       |                       |         |    | |   |
   sensor   +-v-----------------+   +-v---------v----v-v-+ |
      |     | vinlog_latch_core |<--+ vinlog_scamp        |-+--> VOUT
   SENSE_N--+ C_S, 27.5 pF      |   | OTA + Cs/Cf, G = 2, |
            | nodes, AZ latch   |   | 1.43, 1.0           |
            +--------+----------+   +----------^----------+
                     | OUTL/OUTR               |
            +--------v----------+              |
            | vinlog_resolve    |--DONE--+     |
            +-------------------+        |     |
                                   +-----v-----+-------+
   CLK_SEQ, RST_N, RANGE_INIT ---->| vinlog_ctrl       |--> RANGE, VALID,
   CLK_CNT --> clock gate -------->| sequencer, count, |    STEP, CAL_DONE
                                   | calibration       |
                                   +-------------------+
        every control line reaches the switches through sky130_fd_sc_hd cells
```

## Results

Figures from `signoff run signoff/vinlog.toml` in the CI run of commit
8da00f7 on a clean clone. The latch core is simulated as Magic's
capacitance-only extraction of its drawn layout (every bench that holds it
reads the extracted netlist; signoff labels such a mixed netlist "schematic").
Every other analog block is an xschem schematic with junction areas and
estimated wire loads under the SPICE levels in spice/, and the controller runs
as RTL in ngspice's d_cosim during the whole-circuit benches. That run ended
SIGNOFF OPEN for vinlog and SIGNOFF PASS for vinlog_latch_core.

| Row (specification) | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| IR drop after one sample, each sensor from its own current | 0.2 to 1.1 V | 0.2558 V | slow, 10 kOhm | ranging |
| Amplifier output after one sample, each sensor from its own current | 0.4 to 1.2 V | 0.5113 V | slow, 10 kOhm | ranging |
| Output once in range, from reset at 1.6 uA | 0.4 to 1.2 V | 0.5136 V | tt, 10 kOhm | tracking |
| Samples after calibration until the first in-range output | at most 3 | 3 | tt, 10 kOhm and 10 MOhm | tracking |
| Latch offset after auto-zero, before trim, 1.62 V, 40 seeds (extracted core) | sigma at most 1.5 mV | 0.0198 mV | slow | latch_offset |
| Sensor node settling to 0.05%, 10 MOhm with 2 pF | at most 300 us | 289.8 us | tt | settle |
| Amplifier error at the end of its 50 us phase, every gain | at most 0.05% | 0.0057% | fast | amp |
| Amplifier loop phase margin, every loop and gain | at least 60 deg | 79.6 deg | slow | amp_loop |
| Average power at 10 kOhm and 1.2 kS/s | at most 10 uW | 7.48 uW | tt | power |
| 14.1 mV residue against the interpolated count, three CLK_CNT phases | within 1 count | 0.395 counts | tt | logcal |
| Sample periods from reset release to calibration done | at most 4 | 0.537 | logic | ctrl |
| Failed checks of the controller's testbench | 0 | 0 | logic | ctrl |
| Outputs unknown after reset (RTL and netlist, Icarus) | 0 | 0 | logic | ctrl_reset |
| Detailed-route violations, slow and fast setup and hold slack with 5% derate | 0, at least 0 ns | 0, 24.5 ns, 0.086 ns | flow | flow |
| Untrimmed currents against the bench bias, 3 sigma of 30 samples (stretch) | within 2% | 4.26% (25.6 uA) to 6.20% (0.1 uA), unmet | tt | idac |
| Wrong sub-range probability (model) and model against transistors | 1e-4, 1 count | not built | | |

Rows that hold the design review's cases (doc/design_review.rst):

| Row (project) | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Lowest summing-node voltage, every gain (R1) | at least 0 V | 0.217 V | fast | amp |
| Output error 25 us after the ADC's 10 pF at 0 V connects (R5) | at most 0.05% | 0.0063% | slow | amp |
| Amplifier gain error, 0.4 and 1.2 V out, every gain (R2) | within 0.25% | -0.104% | tt | amp |
| Idle leakage into SENSE_P at 1.1 V (R8) | within 0.5 nA | -0.021 nA | fast | leakage |
| 10 kOhm drop one tick after the IDAC turns on (R14) | within 0.05% | 0.024% | fast | settle |
| Excitation current change from 0.2 to 1.1 V on SENSE_P, c = 0 and 1 (R20) | within 0.5% | -0.250% | fast | compliance |
| Gate-line buffer loop phase margin, c = 0 and 4 | at least 60 deg | 90.3 deg | slow | gbuf_loop |
| Background against start-up calibration counts (R15) | within 1.5 counts | 0 | tt | logcal |
| Recovered resistance of the five ranging sensors (R18) | within 1% | 0.605% | fast, 10 kOhm | ranging |
| Decision residues against their thresholds, 10 dies, 85 C, 1.62 and 1.98 V (R19) | within 1 count | -0.372 counts | fast, 1.98 V | decision |
| Latch core balance, OUTL against OUTR (vinlog_latch_core, extracted) | within 1% | -0.115% | fast | latch_balance |

Every figure is at the three corners of the configuration (tt at 1.8 V and
27 C; slow at ss, 1.62 V, -40 C, high R and C; fast at ff, 1.98 V, 85 C, low R
and C) unless a row names fewer. At tt the same run reads a 320 kOhm sensor as
321.0 kOhm (RANGE 7, VOUT 0.7336 V). The drawn latch core covers 38,861 um2,
with no DRC error (Magic and the kit's KLayout deck) and an LVS match. The CI
run took 28 min 57 s on 8 cores, over the 25 minutes aimed at; doc/cpu_time.rst
gives each bench's CPU time.

## Tools

The project needs `signoff`, the sign-off command of this machine, which
judges every row of the specification over the corners. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists each row still open with its
reason and which CI prints after every run. Besides it: ngspice 45 with XSPICE
d_cosim, xschem, Magic (the latch core's layout, and with netgen and KLayout
its DRC, LVS and extraction through signoff), Icarus Verilog, Yosys, OpenSTA and
OpenROAD with its flow scripts, the sky130A kit under PDK_ROOT (sky130_fd_pr and
sky130_fd_sc_hd), GNU make and Python 3 with NumPy 2.4.6.

## Running

On a fresh clone:

    python3 -m pip install -r requirements.txt
    make test

`make test` builds the netlists, the latch core's layout, the controller's
co-simulation model and its synthesised netlist, runs the unit tests of the
project's own measurements, then `signoff run` on every configuration in
signoff/ (vinlog.toml for the whole IP, vinlog_latch_core.toml for the drawn
core's DRC, LVS and extraction), and prints signoff/pending. `.ci/run` does the same on a CI machine, installing what it
needs first. Its last run on a clean clone with an empty HOME took 25 min 11 s
on 8 cores; doc/cpu_time.rst lists the time of each bench.

Other targets:

| Target | What it does |
|---|---|
| `make demo R=320k` | one conversion of a sensor (10 kOhm to 10 MOhm) at tt with the whole circuit; prints RANGE, VOUT and the recovered resistance |
| `make bench-NAME CORNER=tt` | one bench at one corner (ranging, tracking, logcal, latch_offset, decision, settle, compliance, gbuf_loop, amp, amp_loop, idac, power) |
| `make layout`, `make layout-picture` | the latch core's GDS from its Magic Tcl script, with its area; its picture in doc/ |
| `make -j4 crossings` | each block's bench at the crossings of the ranges, written to doc/crossings.rst (not part of `make test`) |
| `make ctrl-tb`, `make ctrl-reset` | the controller's testbench and reset test in Icarus |
| `make logic-power` | the controller's power from its synthesised netlist with simulated activity |
| `make ctrl-flow` | the controller through the stock OpenROAD flow, timed at the slow and fast corners |
| `make netlists` | the xschem leaf cells as SPICE |

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: vinlog_bias, vinlog_idac (with vinlog_idac_unit), vinlog_latch_core, vinlog_resolve, vinlog_ota, vinlog_sccap |
| spice/ | vinlog_scamp, vinlog_analog, vinlog (with the controller), vinlog_ctrl_xspice |
| layout/ | the latch core's Magic Tcl script and its picture script |
| rtl/ | vinlog_ctrl.sv, the controller |
| benches/ | ngspice decks, their post-processing and the power sum |
| tb/ | the controller's testbenches |
| syn/ | synthesis, logic power and flow scripts |
| signoff/ | the configurations, the project's copy of the locked limits, the open list, and the crossings' corners |
| tests/ | unit tests of the measurements, their cases, planted faults |
| doc/ | design reference, design review, design failures, CPU times, crossings, the latch core's layout picture |
