IDAC mismatch, attempt 2
========================

Commit
  e6d3656 (branch idac), schematics as committed there.

Command
  ``signoff sim signoff/vinlog.toml idac --corner tt --samples 30 -j 2``
  (after ``make netlists``; 30 mismatch samples at tt, 20.5 min on 2 cores)

Change and reason
  Starting again from 8d84905, the unit mirror device M1 became four
  pfet_01v8_lvt of W = 2, L = 20 um in series, bodies on VDD (W/L 1/40,
  160 um2), and so did the reference MR1 and the IBIAS copies MV1 and MT1. The
  cascodes are unchanged (W = 4, L = 2), so the unit drain node, and the IDAC
  output behind its switches, carry the same junctions as before. The
  buffer's boost tail MBB went from W = 8 to 48 um (about 3 to 19 uA).

  Attempt 1 showed that the pair sigma falls with the number of series
  devices (DC Monte Carlo, 300 pairs: 1.54%, 0.86%, 0.58%, 0.49% for 1 to 4
  in series) and hardly with their width. But four 1 um devices put the gate
  line at 0.46 V at the slow corner. There the buffer's NMOS input pair (gate
  on IBIAS) starved its boosted tail, and 25.6 uA read 27% high. At W = 2 um
  the line sits at 0.59 V (slow) and 0.91 V (tt). The line is now about 6
  times the original gate area, so the boost tail was raised to restore it
  within a tick (nominal runs: W = 24 um was enough for attempt 1's line).

Result (3 sigma about the mean, 30 samples, tt; limit 2%)
  ==========  ======  =========  ==========  ======
  Row         mean    sigma      figure      verdict
  ==========  ======  =========  ==========  ======
  idac_25u6   0.03%   0.34%      1.06%       met
  idac_6u4    0.07%   0.35%      1.12%       met
  idac_1u6    0.11%   0.36%      1.20%       met
  idac_0u4    0.14%   0.41%      1.37%       met
  idac_0u1    0.23%   0.53%      1.82%       met
  ==========  ======  =========  ==========  ======

Other rows (``signoff sim signoff/vinlog.toml compliance leakage gbuf_loop
settle --corner tt,slow,fast -j 2`` on e6d3656)
  ===============  ========================================  =======
  Row              tt / slow / fast                          verdict
  ===============  ========================================  =======
  idac_turn_on     0.047% / 0.010% / 0.076% (limit 0.05%)    missed
  sensor_settle    289.15 / 289.62 / 289.08 us (300)         met
  idac_compliance  -0.159% / -0.164% / -0.226% worst (0.5%)  met
  idle_leakage     0.0023 / 0.0009 / -0.021 nA (0.5 nA)      met
  gbuf_pm          98.0 / 96.0 / 98.6 deg worst (60)         met
  ===============  ========================================  =======

Why it is not adopted
  idac_turn_on misses at the fast corner. At turn-on all 256 units release
  channel charge onto the gate line, and it dips by 73 mV (slow) to 101 mV
  (fast). The dip decays with the buffer loop's time constant of about
  1.6 us (unity gain at 82 to 117 kHz), so at fast the 10 kOhm drop was still
  0.078% high one tick later.

  A side try with W = 1.5 um devices and a 25 uA boost (not an attempt: it
  ran no idac bench) moved the miss to tt (0.094%, with the trapezoidal
  ringing of the bench's 10 kOhm node at +-0.07%) and to slow (0.090%). There
  the line is 45 mV lower again, and the buffer's boosted tail starves.
