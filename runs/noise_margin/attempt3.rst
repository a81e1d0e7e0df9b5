Noise margin, attempt 3
=======================

Commit
  3adc459, extracted latch core; the figures below are from the whole
  ``signoff run signoff/vinlog.toml`` at that commit (the model bench's 30
  dies at 1.62 V).

Change and reason
  The worst case at fast was the 0.2 V edge, where a sample must step up, and
  at slow the 0.225 V edge, where it must keep its current. The count noise
  of a drop grows as the drop falls (12% from 0.225 to 0.2 V), so the geometric
  middle of the band (0.2121 V, fraction 213 of 1024) lies nearer the low edge
  in noise, and the fast residues land early. The worst die's margin over the
  three corners, computed with the model on the dies of attempt 2, was 1.63 at
  fraction 213, 1.87 at 215, 2.00 at 216 and 217, and 1.85 at 218. The
  step-up fraction became 216 (0.2132 V) in the controller, the model and the
  latch deck.

Result (worst die of 10, 1.62 V)
  ======  ===============  ===============  =======
  Corner  noise_margin     p_wrong_edges    verdict
  ======  ===============  ===============  =======
  tt      2.309 to 2.687   7.5e-14          met
  slow    2.016 to 2.538   5.6e-13          met
  fast    2.000 to 2.315   9.0e-11          met
  ======  ===============  ===============  =======

  The fast corner's worst die meets the row with no margin to spare: the
  search finds the probability below 1e-4 at twice the noise and above it
  0.3% higher.

Later state
  With the hold devices MHOLDL and MHOLDR widened from 0.42 to 4 um (commit
  after 43ad37a, for the power row), the extracted netlist draws the dies'
  mismatch anew, and the same command gave noise margins of 2.211 to 2.731
  (tt), 2.038 to 2.723 (slow) and 1.900 to 2.327 (fast), with p_wrong_edges at
  most 5.8e-11. The fast corner's worst die thus sits at about 2 with no
  margin, and noise_margin stays open with its best figure.

Not adopted
  A latch tail of 12 copies instead of 16, now free of memory because every
  conversion follows an idle tick, raised the nominal die's noise margin from
  2.48 to 2.68 (tt), 2.23 to 2.48 (slow) and 2.18 to 2.30 (fast) at fraction
  216 (extracted netlist edited, not committed), and moved the slow
  landings from +0.27 to +0.47 count. Too small a gain at fast to meet the row
  on every die; not drawn.
