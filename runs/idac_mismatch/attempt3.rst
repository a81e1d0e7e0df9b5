IDAC mismatch, attempt 3
========================

Commit
  bb40ac6 (branch idac), schematics as committed there.

Command
  ``signoff sim signoff/vinlog.toml idac --corner tt --samples 30 -j 2``
  (after ``make netlists``; 30 mismatch samples at tt, 18.7 min on 2 cores)

Change and reason
  Attempt 2 (four 2 x 20 um pfet_01v8_lvt in series for every unit mirror
  device, for the reference MR1 and for the IBIAS copies MV1 and MT1), with the
  gate-line buffer's boost tail MBB doubled again, from W = 48 to 96 um (about
  38 uA, against 3 uA at the start).

  Attempt 2 missed idac_turn_on at the fast corner. The unit gate line dips by
  up to 100 mV when all units turn on, and the dip decays with the loop's time
  constant. The buffer is a single stage whose dominant pole is the line, so
  its unity-gain frequency is the input pair's gm over the line capacitance.
  In weak inversion gm grows with the tail current, so doubling the boost
  doubles the loop bandwidth (gbuf_loop: 213 kHz at tt and 187 kHz at fast,
  against 92 and 82 kHz in attempt 2), and the dip has decayed well before the
  tick. With the gate line at 0.59 V at the slow corner, the tail still has its
  headroom there (120 kHz).

Result (3 sigma about the mean, 30 samples, tt; limit 2%)
  ==========  ======  =========  ==========  ======
  Row         mean    sigma      figure      verdict
  ==========  ======  =========  ==========  ======
  idac_25u6   0.04%   0.34%      1.07%       met
  idac_6u4    0.06%   0.35%      1.11%       met
  idac_1u6    0.12%   0.36%      1.21%       met
  idac_0u4    0.16%   0.41%      1.39%       met
  idac_0u1    0.25%   0.53%      1.85%       met
  ==========  ======  =========  ==========  ======

Other rows (``signoff sim signoff/vinlog.toml compliance leakage gbuf_loop
settle --corner tt,slow,fast -j 2`` on bb40ac6)
  ===============  ========================================  =======
  Row              tt / slow / fast                          verdict
  ===============  ========================================  =======
  idac_turn_on     0.034% / -0.010% / -0.020% (limit 0.05%)  met
  sensor_settle    289.15 / 289.62 / 289.08 us (300)         met
  idac_compliance  -0.113% / -0.120% / -0.127% worst (0.5%)  met
  idle_leakage     0.0023 / 0.0009 / -0.021 nA (0.5 nA)      met
  gbuf_pm          103.1 / 98.1 / 104.0 deg worst (60)       met
  ===============  ========================================  =======

IDAC output capacitance (AC at 100 kHz into SENSE_P, tt, nominal, bias and
IDAC of the idac bench; base 8d84905 in brackets)
  idle: 36.4 / 37.0 / 37.9 fF at 0.2 / 0.6 / 1.1 V (the same in both).
  Group 0 on (c = 4): 36.6 / 42.6 / 57.0 fF (37.0 / 42.7 / 56.9 fF).
  All groups on (c = 0): 42 / 274 / 913 fF (44 / 559 / 898 fF). The switches
  and the cascodes, which set the output node, are unchanged. Above 0.2 pF
  with every group on was already the case at the start: as SENSE_P rises the
  common-gate switches leave saturation and show the 192-unit drain node.

Power (``signoff sim signoff/vinlog.toml power --corner tt -j 2``, run for this
attempt alone): 11.35 uW against the 10 uW row, from 7.48 uW at 8d84905. The
active charge per sample rose from 2287 to 4082 pC, most of it the 35 uA of
extra boost current while GBUF_PRE and GBUF_EN are high.

Verdict
  It meets the five stretch rows and the IDAC's other rows (idac_turn_on,
  sensor_settle, idac_compliance, idle_leakage, gbuf_pm) at tt, slow and fast. But it breaks the power row, which was met at the start, so
  it was not adopted. The schematics went back to 8d84905. Holding the boost
  only over the turn-on tick, or a smaller boost with charge cancellation on
  the gate line (a capacitor from each group's enable to VB: 65 to 80 fF a
  unit cut the dip from 86 mV to 11 mV or less in a nominal idac run at tt),
  would be a further attempt.
  With the line held, the same runs showed that the four-device stack itself
  still read -0.45% one tick after turn-on. The stack's settling time grows with
  the square of its length, so cancellation alone is not enough.
