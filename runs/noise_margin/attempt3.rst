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
