Noise margin, attempt 1
=======================

Commit
  1f46012 (merge of the latch core change aae4321), extracted latch core.

Command
  ``signoff sim signoff/vinlog.toml model --corner C --at vdd=1.62`` for C = tt,
  slow and fast (10 mismatch dies each), after ``make build``.

Change and reason
  The decided noise is the noise of V(GATEL) - V(GATER) as auto-zero opens
  with the latch nodes' noise added for the regeneration (design reference,
  Decided noise). With CCL and CCR of 1.27 pF it was 75 uV at tt and 1.62 V,
  and the nominal die's noise margin was 1.19. Of the gates' 71 uV, 48 uV a
  side was the kT/C of the auto-zero PMOS switches. CCL and CCR became 20.3 pF
  (16 times), stacked cap_mim_m3_1 and cap_mim_m3_2 with the gate on the
  middle plate. A schematic sweep gave 73.6, 33.7, 30.1 and 28.0 uV of gate
  noise at 1, 8, 12 and 16 times (tt) and 87, 39, 35 and 32 uV at fast, and
  the inverters' own noise, about 22 uV, is left at 16 times. The layout's
  unit 0 was also given its one-eighth share of C_S, which had put the step-up
  residue 0.43 (tt) and 0.56 (slow) counts late.

Result (worst die of 10, 1.62 V; limits: noise_margin at least 2,
p_wrong_edges at most 1e-4)
  ======  ===============  ===============  =============  =======
  Corner  noise_margin     p_wrong_edges    v_n (uV)       verdict
  ======  ===============  ===============  =============  =======
  tt      2.146 to 2.484   2.1e-12          34.4 to 35.3   met
  slow    2.411 to 2.723   3.0e-15          32.3 to 35.1   met
  fast    1.189 to 1.589   1.5e-05          38.8 to 39.4   missed
  ======  ===============  ===============  =============  =======

  At fast the residues landed 0.37 to 0.62 counts early, and the worst
  case was the 0.2 V edge, where a sample must step up.
