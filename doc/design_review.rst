Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and again later by a second reading of the plan.
Each finding gives a failing case. The table records the finding, its severity,
the fix that the design carries and the test or run that must show the fix.
Rows marked pending in the last column are not built yet and stand in
signoff/pending.

======  ========  ==============================  ===========================  ==================================
Ref     Severity  Failing case                    Fix                          Test or run
======  ========  ==============================  ===========================  ==================================
R1      serious   a 1.0 V drop at gain 1.0 takes Summing node held at VCM;     amp bench prints x_min_v, the
                  the summing node to -0.48 V and Cf holds VCM against VSS     lowest summing-node voltage, at
                  junctions return 0.19 pC        in the sample phase          every gain and corner
R2      serious   OTA switched on after Cs        OTA_EN at A-1, before Cs     ranging rows; amp bench runs the
                  sampled moves 2 to 5 fC onto    samples                      real enable sequence (gain_err_pct)
                  the floating node
R3      serious   step thresholds exactly 4x      step up below 0.225 V, down  controller testbench, each boundary
                  apart make the current hunt     above 0.975 V (0.080 e-fold  with ratios 2% off both ways;
                  near 590 kOhm                   hysteresis)                  model sweep (pending)
R4      serious   thresholds set at reset drift   background 5 mV and 40 mV    controller testbench with a 20%
                  13 K away from calibration      conversions each period,     slope drift; model figure after
                                                  running averages             60 K (pending)
R5      serious   ADC's 10 pF at 0 V pulls VOUT   52 us hold, ADC acquires in  amp bench prints kick_err_pct 25 us
                  from 1.0 to 0.33 V              its last 25 us               after the ADC connects
R6      serious   1.5 mV offset sigma gives 3e-2  0.5 mV design target for     latch_offset; p_wrong per die
                  misses on a 0.199 V drop        the latch, offset drawn per  (pending)
                                                  die in the model
R7      serious   count starts at a random        transfer and count start on  cal_residue at every corner
                  CLK_CNT phase, 1.4 counts of    the same gated CLK_CNT edge
                  error
R8      serious   255 idle branches leak into     two series devices a group,  settle bench prints idle leakage at
                  SENSE_P when hot                PMOS at L = 0.35 um          c = 4, 1.1 V, every corner
R9      serious   model's 1.62 V row used block   model runs its decks at      p_wrong prints the supply used
                  runs at other supplies          SIGNOFF_VDD                  (pending)
R10     serious   a 32 MHz analog clock makes a   CLK_CNT is digital and       CPU seconds of each whole-circuit
                  whole-circuit run take hours    reaches the counter only     run in doc/cpu_time.rst
                                                  through the clock gate
R11     serious   clock power and detector        one clock-gate cell on       power row, logic part from
                  crowbar missing from the power  CLK_CNT, starved detector    annotated activity
                  sum                             off during auto-zero
R12     minor     MIM slow corner +14 to +16% on  Cs samples at tick 23, node  sensor_settle
                  small units, sensor settles in  capped at 3.0 pF after C_S
                  271 us                          is released
R13     minor     L(3) of three ticks settles to  L(3) of four ticks           model settling term at c = 3
                  only 1.5 to 2.7%                                             (pending)
R14     serious   256 units turned on together    auto-zeroed buffer drives    settle bench compares the 10 kOhm
                  pull the shared gate line down  the gate line during         drop at the latch and amplifier
                  40 mV; the 10 kOhm drop reads   excitation, at full current  sampling instants with its DC value
                  0.308 V for 0.256 V one tick    from a tick earlier
                  later
R15     serious   two background conversions in   each background conversion   logcal compares background and
                  two ticks cut auto-zero or      gets its own auto-zero,      start-up counts of the same residue
                  regeneration short, and the     sample, transfer and         (background_counts)
                  running averages drift from     regeneration ticks (eight
                  the start-up values             ticks in all)
R16     serious   a conversion right after        every conversion tracks for  logcal (cal_residue and
                  another starts from a resolved  two ticks (L >= 2, four-     background_counts) at every corner
                  latch; one tick of auto-zero    tick calibration
                  leaves four counts of memory    conversions)
R17     serious   the OTA output parked at VSS    AMP_XV and AMP_XO hold X     settle prints sample_err_pct, the
                  pulls X 0.5 V when AMP_XO       and OUT on VCM while the     10 MOhm drop when Cs samples
                  closes at A-1; the 10 MOhm      OTA is off
                  node is 0.5% high at A
R18     serious   the IDAC's turn-off charge      the buffer keeps the line    ranging at 10 kOhm, VOUT against
                  lands on the reference and      until max(A+1, L+2), after   G times the sampled drop (r_ohm)
                  drags VCM 25 mV; VOUT reads     the latch has regenerated
                  3.9% low at 10 kOhm
======  ========  ==============================  ===========================  ==================================

R14 and R15 came from the second reading of the plan. R14 was shown on the
schematic: with the gate line held only by the reference diode, the line fell
from 0.696 to 0.656 V at turn-on and the drop one tick later was 20% high (tt).
R15 follows from the schedule alone, because the 2-tick slot leaves the second
conversion no auto-zero tick of its own. R16 to R18 were found on the
schematic in whole-circuit runs at tt; each changed the schedule, and the
schedule as changed is the one in the design reference.
