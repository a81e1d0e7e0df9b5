Noise margin, attempt 2
=======================

Commit
  fdd6958, extracted latch core.

Command
  ``signoff sim signoff/vinlog.toml model --corner C --at vdd=1.62`` for C = tt,
  slow and fast (10 mismatch dies each), after ``make build``.

Change and reason
  With the OTA lines of the latch deck's samples held low the fast corner's
  nominal die landed 0.06 count early instead of 0.44 (model bench deck, run
  by hand with those sources set to 0). The off amplifier loads VCM through
  AMP_XV and AMP_XO when hot, VCM sat 0.13 mV lower in the calibration
  conversions than in the samples, and the gated copies' reference, mirrored
  from VCM, gave the latch tail 0.3% more current in the samples. MPS, the
  NMOS that feeds that reference, now mirrors the buffer tail's diode instead
  of VCM. With that change alone the nominal die landed 0.11 count early.

Result (worst die of 10, 1.62 V)
  ======  ===============  ===============  =======
  Corner  noise_margin     p_wrong_edges    verdict
  ======  ===============  ===============  =======
  tt      2.100 to 2.615   6.7e-13          met
  slow    2.385 to 2.760   1.3e-14          met
  fast    1.632 to 1.895   1.7e-08          missed
  ======  ===============  ===============  =======

  Also tried, by editing the extracted netlist of the nominal die (not
  committed): coupling capacitors 1.5 and 2 times larger gave fast margins of
  2.11 and 2.04 (2.02 at 1 time), because the inverters' noise is left; a
  latch tail of 12, 10 and 8 copies raised the count slope by 22, 41 and 67%
  and the fast margin to 2.30, 2.40 and 2.48, but the 40 mV conversion that
  follows a 5 mV one then landed 0.5 to 3.1 counts away at slow, because the
  weaker tail does not clear a resolved latch in three ticks.
