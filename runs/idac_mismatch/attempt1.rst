IDAC mismatch, attempt 1
========================

Commit
  4edfe77 (branch idac), schematics as committed there.

Command
  ``signoff sim signoff/vinlog.toml idac --corner tt --samples 30 -j 2``
  (after ``make netlists``; 30 mismatch samples at tt, 15 min on 2 cores)

Change and reason
  The unit mirror device M1 (one pfet_01v8_lvt, W = 1, L = 20 um) became
  three such devices in series, bodies on VDD (W/L 1/60, 60 um2). The
  reference MR1 and the two other IBIAS copies (MV1 for VCM, MT1 for the
  buffer tail) got the same stack, so every unit still copies exactly the
  reference and the ratio to IBIAS stays 100 nA a unit. The cascodes are
  unchanged.

  Only threshold mismatch is modelled for this device (10.9 mV um over the
  square root of the area), and the current error is gm/Id times it. The kit's
  models stop at L = 20.2 um, so a longer channel has to be a series stack. A
  longer channel raises the overdrive and cuts gm/Id, and it also adds area. In
  a DC Monte Carlo of 300 reference/unit pairs, the pair sigma went from 1.54%
  (one device) to 0.58% (three in series), against 0.86% for two in series.
  Widening the devices at the same length did not help (gm/Id rose as the
  threshold sigma fell). The gate voltage drops by 0.21 V (0.52 V at the slow
  corner), and the composite still holds its current to 0.48 V at the slow
  corner.

Result (3 sigma about the mean, 30 samples, tt; limit 2%)
  ==========  ======  =========  ==========  ======
  Row         mean    sigma      figure      verdict
  ==========  ======  =========  ==========  ======
  idac_25u6   1.18%   0.43%      2.47%       missed
  idac_6u4    0.45%   0.43%      1.75%       met
  idac_1u6    0.19%   0.48%      1.62%       met
  idac_0u4    0.08%   0.56%      1.77%       met
  idac_0u1    0.15%   0.66%      2.14%       missed
  ==========  ======  =========  ==========  ======

  Starting point (8d84905): 4.26%, 4.31%, 4.42%, 4.68%, 6.20%.

Why it missed
  The mismatch fell by 2 to 3 times, but 0.1 uA still has a sigma of 0.66%.
  25.6 uA carries a systematic +1.2%: the unit gate line is 2.4 times larger,
  and the channel charge that idle units release at turn-on is several times
  larger. One tick after all units turn on, VB still stood 3 mV below IBIAS,
  and the current settled to -0.3% to +0.05% only later in the pulse (samples 1
  and 2). In a nominal run with the buffer's boost tail tripled (MBB W = 24 um)
  the error at 25.6 uA was -0.06% at tt and -0.12% at slow. Not adopted. The
  other rows were not run for this attempt.
