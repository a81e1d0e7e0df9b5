Design review
=============

The plan was read before design work by readers who had only the
specification and the plan, and again later in a second reading of the plan.
Later readings covered the landed netlists, benches and model. Each finding
gives a failing case. The table records the finding, its severity,
the fix that the design carries and the test or run that must show the fix.

======  ========  ==============================  ===========================  ==================================
Ref     Severity  Failing case                    Fix                          Test or run
======  ========  ==============================  ===========================  ==================================
R1      serious   a 1.0 V drop at gain 1.0 takes  Summing node held at VCM,    amp bench prints x_min_v, the
                  the summing node to -0.48 V     Cf holds VCM against VSS in  lowest summing-node voltage, at
                  and junctions return 0.19 pC    the sample phase             every gain and corner
R2      serious   OTA switched on after Cs        OTA_EN at A-1, before Cs     amp_gain_err holds the amplifier's
                  sampled moves 2 to 5 fC onto    samples                      error within 0.25% at every gain,
                  the floating node                                            0.4 and 1.2 V out; with OTA_EN at
                                                                               A f it read -7.7 to -55.5%
R3      serious   step thresholds exactly 4x      step up below 0.225 V, down  controller testbench, each boundary
                  apart make the current hunt     above 0.975 V (0.080 e-fold  with ratios 2% off both ways;
                  near 590 kOhm                   hysteresis), moved by R35    model sweep (p_wrong)
R4      serious   thresholds set at reset drift   background 5 mV and 40 mV    controller testbench with a 20%
                  13 K away from calibration      conversions each period,     slope drift; p_wrong with the
                                                  running averages             running sums in steady state
R5      serious   ADC's 10 pF at 0 V pulls VOUT   52 us hold, ADC acquires in  amp bench prints kick_err_pct 25 us
                  from 1.0 to 0.33 V              its last 25 us               after the ADC connects
R6      serious   1.5 mV offset sigma gives 3e-2  0.5 mV design target for     latch_offset; p_wrong per die
                  misses on a 0.199 V drop        the latch, offset drawn per  at every corner
                                                  die in the model
R7      serious   count starts at a random        transfer and count start on  cal_residue at every corner
                  CLK_CNT phase, 1.4 counts of    the same gated CLK_CNT edge
                  error
R8      serious   255 idle branches leak into     two low-Vt PMOS switches in  leakage bench prints idle leakage
                  SENSE_P when hot                series a group, middle node  with 1.1 V on SENSE_P, every
                                                  clamped to VSS while idle    corner
R9      serious   model's 1.62 V row used block   model runs its decks at      p_wrong prints the supply used
                  runs at other supplies          SIGNOFF_VDD                  (supply_v)
R10     serious   a 32 MHz analog clock makes a   CLK_CNT is digital and       CPU seconds of each whole-circuit
                  whole-circuit run take hours    reaches the counter only     run in doc/cpu_time.rst
                                                  through the clock gate
R11     serious   clock power and detector        one clock-gate cell on       power row, logic part from
                  crowbar missing from the power  CLK_CNT, starved detector    annotated activity
                  sum                             off during auto-zero
R12     minor     MIM slow corner +14 to +16% on  Cs samples at tick 23, node  sensor_settle
                  small units, sensor settles in  capped at 3.0 pF after C_S
                  271 us                          is released
R13     minor     L(3) of three ticks settles to  L(3) of four ticks, now six  ranging at 1.8 MOhm (c = 3) on the
                  only 1.5 to 2.7%                                             transistors, every corner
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
R19     serious   MHOLDL and MHOLDR (0.15 um)     hold devices 1 um long       decision_landing, 10 dies at the
                  leak onto the floating gates    (-0.43 to -0.07 counts)      fast corner at 1.62 and 1.98 V;
                  when hot; the decision                                       the 0.15 um devices miss it
                  residues landed -1.99 to +1.51
                  counts from their thresholds
                  (ff, 85 C, 10 dies)
R20     serious   regular-Vt group switches stop  two low-Vt PMOS switches in  idac_compliance, sweep at c = 0
                  conducting mid-window at 1.62   series a group, middle node  and c = 1 at every corner; the old
                  V; the current fell 1.11% from  clamped to VSS while idle    switches miss it at slow and tt
                  0.2 to 1.1 V on SENSE_P (slow,
                  c = 0)
R21     serious   with the real bias the T        MXO2 three widths in two     amp_gain_err missed at +0.295%
                  switch on X left -0.2 mV on X   fingers, MXO1 and MXO3       (fast) before the fix; amp_pm
                  at fast (+0.295% of gain        low-Vt
                  error) and made a pole near 1
                  MHz at slow (62.1 degrees);
                  its PMOS half is off at slow
                  and cold
R22     minor     the OTA's open-loop gain of     kept, because with the       amp_gain_err, and loop_gain_db of
                  2,500 to 4,000 gives a          offset auto-zeroed at VCM    amp_loop
                  systematic gain error           the error is -0.113 to
                                                  -0.017% against 0.25%
R23     minor     the gate-line buffer is a       none needed, one pole at     gbuf_pm, loop broken at c = 0 and
                  feedback amplifier whose        the line (about 90 degrees)  c = 4, every corner; 27.3 degrees
                  margin was never measured                                    with 20 pF at the buffer output
R24     minor     the gate-line buffer's 100 nA   kept, because with the tail  settle (idac_turn_on) and power
                  idle tail is always on, a       gated the 10 kOhm drop read
                  quarter of the idle current     3.4% high one tick after
                                                  turn-on
R25     serious   amp, amp_loop and latch_offset  every bench whose row        amp, amp_loop, latch_offset,
                  ran from ideal IOTA, VCM and    depends on a bias            decision, logcal
                  ILAT stand-ins                  instantiates vinlog_bias
                                                  behind the bench's 100 nA
R26     serious   amp_loop broke only the         13 loops: amplify at 0.4     amp_pm is the worst of them
                  amplify loop at one output      and 1.2 V with and without
                  level                           the ADC, and the unity-gain
                                                  loop through AMP_XO
R27     serious   R18 named a figure that no row  a row on the recovered       ranging_resistance; with the
                  bounds; its case read VOUT      resistance within 1%         buffer's tail removed from the
                  3.9% low                                                     controller it read -3.51% at 10
                                                                               kOhm (tt)
R28     minor     cal_residue judged one          three sample periods, one    logcal prints the worst count_err
                  quantized count at 13.97 mV of  at each phase of CLK_CNT     and the unquantized count_err_fine
                  residue                         against CLK_SEQ, 14.1 mV
                                                  through the measured
                                                  attenuation
R29     minor     latch_offset ran L = 1 from an  the product's four-tick      latch_offset prints attenuation
                  idle latch and divided by 27.5  conversion, attenuation      and tau_us
                                                  measured with the tail held
                                                  off
R30     minor     make demo put 25 to 35 kOhm at  start from the current       unit tests at both window edges of
                  6.4 uA and 500 to 563 kOhm at   whose decision window holds  every current
                  0.4 uA, below the step          the drop
                  threshold
R31     serious   OUTL and OUTR become unequal    common-centroid columns of   latch_balance within 1% at every
                  once the layout adds its        stacked MIM, trim set to     corner (configuration
                  parasitics, and an unbalanced   the extraction (-0.06% at    vinlog_latch_core); a trim pair
                  pair shifts the residue         tt)                          drawn at 20 um read -2.92%
R32     minor     at fs, 1.62 V, 85 C the output  OTA inputs split 1:3 with    adc_kick at every corner; make
                  was 0.064% off 25 us after the  1:5 recycling mirrors, IOTA  crossings at the six crossings
                  ADC connects, from the OTA's    one 100 nA copy (0.015%)
                  low gm
R33     minor     the 10 kOhm drop one tick       buffer tails on their own    idac_turn_on at every corner; make
                  after turn-on read 0.069% high  diode, mirror load 4 by 4    crossings at the six crossings
                  at ss, 1.98 V, -40 C and        um (at most 0.045%)
                  0.055% at fs, 1.62 V, 85 C,
                  the buffer tails being fed
                  from VCM
R34     minor     the excitation current fell     the same buffer change       idac_compliance at every corner;
                  0.531% over the window at fs,   (-0.464%)                    make crossings at the six
                  1.62 V, 85 C                                                 crossings
R35     serious   with the step-up threshold at   each step threshold at the   p_wrong per die at every corner,
                  0.225 V the 2.28 MOhm sensor    geometric middle of its      1.62 V; decision_landing; the
                  at 0.1 uA (0.2276 V) must       either-way band: 0.212 V     controller testbench at each
                  stay but steps with             (213) and 1.035 V (994)      boundary
                  probability 0.3
R36     serious   a residue offset bends the      none: the offset after       latch_offset (sigma 0.02 mV of
                  5 and 40 mV interpolation;      auto-zero stays far below    residue on the extracted core);
                  at 1.5 mV the step-up           the 0.5 mV target, and the   p_wrong with each die's law
                  threshold lands 2 to 3          model runs each die's own
                  counts off and p_wrong          law
                  reaches 4e-2
R37     minor     drops of 0.200 to 0.212 V       the model holds a valid      p_wrong
                  may stay at gain 2.0, so a      output in range with the
                  valid VOUT lies within 6 mV     amplifier's 0.25% error
                  of 0.4 V                        either way
R38     minor     the running mean's rounding     none: the model carries the  p_wrong (start-up and running
                  leaves up to 0.5 count of       controller's exact update    sums); background_counts
                  bias in each average
R39     minor     at 24 counts per e-fold and     latch_slope at least 36      model_agree at every corner
                  0.5 mV offset sigma the         counts per e-fold
                  2.28 MOhm case gives 1.1e-4
R40     serious   the model took the latch's      decided noise from the       p_wrong, p_wrong_edges and
                  noise as OUTL against OUTR in   gates and the latch nodes    noise_margin, 10 dies at every
                  auto-zero times 1.41 (31 uV,    (.noise, an estimate); each  corner, 1.62 V; the model's unit
                  tt, 1.62 V), but the latch      die at its worst counter     tests of the noise path;
                  regenerates on its gates'       phase; CCL and CCR 20.3 pF,  runs/noise_margin
                  stored kT/C, 71 uV (75 uV with  stacked MIM with the gate
                  the regeneration); the nominal  on the middle plate
                  die's noise margin was 1.19,
                  and a drop at a band's edge
                  0.8 count off could reach 5e-4
R41     serious   model_agree fitted its own      model_agree runs the         model_agree and model_law at every
                  line to the 5 and 40 mV         model's latch deck at its    corner; the drop-scale patch in
                  conversions and never called    own corner and supply, fits  tests/cases read 2 counts and a
                  model/law.py, so a law 1.5      the law as the model does    law error of 2.17 counts at tt
                  counts off could still score    and predicts every code
                  within a count                  from 8 to 36 mV
R42     serious   no planted circuit fault moved  fault idac_group_unit, a     model_resistance, die without
                  a figure of the model, and      unit of the 1.6 uA group on  mismatch (the fault read +25.6% at
                  latch_tail_quarter changed the  the 0.4 uA group's drain;    tt); LVS of vinlog_latch_core
                  layout alone, which LVS         latch_tail_quarter in the
                  refuses before any simulation   core's configuration
R43     serious   the model's latch deck held     the threshold samples drive  ranging_landing, five sensors at
                  GBUF_PRE, GBUF_EN and OTA_EN    those lines and the          every corner; decision_landing
                  low with no amplifier, and the  amplifier's as a sample at
                  samples at c = 3 and c = 4      c = 0 to 2 does, with the
                  landed nowhere                  amplifier; each ranging run
                                                  compares its sample with
                                                  its own start-up counts
R44     serious   so driven, the step-up residue  the gated copies' reference  decision_landing; noise_margin at
                  landed 0.44 counts early at     mirrors the buffer tail's    fast
                  fast (nominal die): the off     diode, not VCM (0.11 count)
                  amplifier's leakage into VCM
                  moved the latch tail 0.3%
                  between calibrations and
                  samples
R45     minor     the latch core took other       bias, latch core and         a core device's threshold shift at
                  mismatch draws in each of the   detector first in every      one seed: -2.56 against +4.46 mV
                  model's decks, so the model     deck                         before, +0.27 mV in both after
                  joined one die's law with
                  another's noise
R46     serious   in the layout unit 0 coupled    transfer switches at the     the model's landings at each
                  1% over its share of C_S, so    row ends and BOT0's joiner   corner; decision_landing
                  the step-up residue landed      outermost (0.06% over)
                  0.43 (tt) and 0.56 (slow)
                  counts late
R47     minor     logcal and model_agree drove    the amplifier and its lines  cal_residue and background_counts
                  OTA_EN with no amplifier, so    in both decks
                  the IOTA copy drove a floating
                  node
R48     serious   with the step-up threshold at   step-up fraction 216 (0.213  noise_margin at every corner;
                  the band's geometric middle     V), which gives the largest  runs/noise_margin
                  the fast corner's worst die     worst-die margin over the
                  had a noise margin of 1.63,     corners
                  limited at the 0.2 V edge,
                  where the count noise is 12%
                  above that at 0.225 V
R49     minor     ranging_resistance held a die   the rows say so, with the    results tables; count_err_fine and
                  without mismatch unsaid;        model's figure over the      bg_count_diff_fine; unit tests
                  cal_residue and                 dies beside them (stretch
                  background_counts are single    row); unquantised figures
                  codes; the model named 10 MOhm  printed; no worst case
                  when every case gave 0; the     named; the patch names the
                  clamp fault named the settle    leakage bench
                  bench
R50     serious   CI took 33 min 54 s on 8 cores  latch_offset from a pair of  doc/cpu_time.rst, every job with
                  with 12,900 s of bench jobs,    drops either side of the     its start
                  about 100 minutes on 2 cores    offset in one run; logcal
                                                  ends after its third sample
R51     serious   with the 20.3 pF coupling       an idle tick before every    decision_landing and the start-up
                  capacitors a 5 mV conversion    calibration conversion that  landings; c5_after40_count against
                  right after a 40 mV one         followed another, at         c5_count in the model's output
                  resolved 0.6 count later than   start-up and in the
                  one after idle (up to 1.8       background; the model
                  counts on one die), so the      counts the two kinds of 5
                  start-up thresholds disagreed   mV conversion apart
                  with the running ones; counted
                  in the model, a die landed
                  1.38 counts off and its noise
                  margin fell to 1.23 (tt)
R52     minor     with 20.3 pF coupling           hold devices 4 um wide       power at tt
                  capacitors and hold devices     (8.16 uW)
                  0.42 um wide the inverters
                  conducted into the reset
                  devices at every reset, and
                  the power at 10 kOhm read 9.43
                  uW at tt
R53     serious   RST_N released 20 us after a    RST_N low 1 ms after VDD     make powerup, tt, slow, fast
                  1 us supply ramp reads 14.1 mV  reaches 1.62 V
                  20.5 counts low, code 7 for 6
                  (powerup bench, tt)
======  ========  ==============================  ===========================  ==================================

R14 and R15 came from the second reading of the plan. R14 was shown on the
schematic: with the gate line held only by the reference diode, the line fell
from 0.696 to 0.656 V at turn-on and the drop one tick later was 20% high (tt).
R15 follows from the schedule alone, because the 2-tick slot leaves the second
conversion no auto-zero tick of its own. R16 to R18 were found on the
schematic in whole-circuit runs at tt; each changed the schedule, and the
schedule as changed is the one in the design reference.

R19 to R31 came from a reading of the landed netlists and benches. Each new row
was run on the circuit of its case: decision_landing on the latch with its
0.15 um hold devices, idac_compliance on the regular-Vt switches, amp_gain_err
on the unmended T switch and with OTA_EN moved to A f, gbuf_pm on a buffer with
20 pF at its output, ranging_resistance with the buffer's tail taken out of
the controller, and latch_balance on a layout with its trim pair drawn small.
The planted layout fault, one C_S unit's bottom plate on unit 0's switches, is
caught by LVS. R32 to R34 came from the crossings of the ranges, which make
crossings runs outside CI because the fs process is no corner of the
configuration.

R35 to R39 came from a reading of the moved step thresholds and the error
model's definition of a wrong sub-range, given only the specification, the plan
and the change. R35 was found by the model on the landed design. The figures of
R36 to R39 are what the count law, the controller's threshold arithmetic and the
wrong-sub-range rules give for the 15 sensors with current ratios 2% off,
offsets of up to 4.5 mV and slopes of 42 to 53 counts per e-fold. The
computations that gave them were not kept in the project and have not been
run again.

R40 to R52 came from a reading of the landed model, its decks and its
agreement bench against the whole circuit, and from the runs made to mend them.
Each figure in the table names the bench that gave it, and the model's figures
are from the model bench on the extracted latch core at 1.62 V.
