Design failures
===============

Each entry names the failure, its cause and the fix. Figures come from
schematic simulations with signoff sim, at the corner given.

Unit gate line pulled down at IDAC turn-on
------------------------------------------

With the unit gates held only by the 100 nA reference diode, switching on all
256 units at c = 0 pulled the gate line down by 40 mV, and one tick later the
10 kOhm drop read 0.308 V instead of 0.256 V (tt). Idle units carry no current,
so their mirror devices sit in triode with Vds = 0; at turn-on they move into
saturation and release about a third of their channel charge onto the line,
which the diode (gm of about 1.5 uS against some 50 pF) restores only in tens
of microseconds. The line is now driven by an auto-zeroed buffer while the IDAC
is on, and follows the reference diode through a switch otherwise.

Buffer offset stored at the wrong current
-----------------------------------------

The gate-line buffer stored its offset at its idle tail current and then drove
the line at 17 times that current. Its offset moved by 1.8 to 2.4 mV between
the two, which raised every excitation current by 2.8% at tt and 3% at the
fast corner. The buffer now runs at full current from a tick before the IDAC
turns on (GBUF_PRE), so the offset is stored at the drive current; the error
fell to 0.3% or less at every corner.

Series-stacked reference ran high
---------------------------------

A reference built from 16 unit devices, four in series by four in parallel,
was meant to cut its mismatch by four. Against single units it ran 16% high
(4% with each series device in its own well), because the kit's model bins do
not make four L = 20 um devices behave as one of L = 80 um. The reference is
now exactly one unit with its cascode.

Idle leakage of short switches
------------------------------

With the group switches at L = 0.15 um, two idle PMOS switches in series leaked
2.3 nA into SENSE_P at the fast corner (1.1 V on SENSE_P), against a budget of
0.5 nA for all idle groups. The middle node rose to within 0.1 V of VDD, so
the second device was barely reverse-biased. At L = 0.35 um the same pair
leaks 2.7 pA.
