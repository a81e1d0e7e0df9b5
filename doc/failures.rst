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

OTA output parked at VSS kicked the sensor node
-----------------------------------------------

With the OTA output held at VSS while off, closing AMP_XO at A-1 pulled the
summing node from 0.6 to 0.1 V. Through Cs this pulled the 10 MOhm sensor node
down by 94 mV, and the IDAC, a current source, integrated the dip, so the node
was 0.5% high when Cs sampled a tick later (tt). The OTA output is now high
impedance while off, and AMP_XV and AMP_XO together hold X and OUT on VCM
between samples, so the OTA starts from a settled unity-gain state.

VCM dragged by the IDAC turn-off
--------------------------------

At 10 kOhm the output read 0.494 V for a drop of 0.257 V at gain 2.0 (3.9%
low, tt). When the IDAC turned off, the gate line went back onto the reference
in the same instant, so the units' turn-off charge moved the reference by tens
of millivolts, and VCM, fed by a copy of the reference, fell by 25 mV and
recovered with the line's time constant of about 35 us. The amplifier output
carries (1 + G) times the change of VCM between sampling and the end of the
hold. The gate-line buffer now keeps the line for half a tick after the IDAC
turns off.

Latch memory of the previous conversion
---------------------------------------

With one tick of tracking (L = 1) and back-to-back calibration conversions, a
14.1 mV residue read 2.0 counts below the interpolation between the 5 and
40 mV counts (tt, whole circuit), against 0.15 counts for isolated conversions
in the latch bench. The 5 mV residue seen at the latch was 11% below an eighth
of the 40 mV one when the conversion followed another, and 4% below when it
followed an idle latch. A latch that has just resolved must slew its 27.5 pF
nodes back to the trip point with its starved tail, and two ticks of auto-zero
left part of the last decision behind: in the latch bench, back-to-back
conversions moved the 5 mV time by 132 ns (4 counts). Every conversion now
tracks for two ticks (L = 2, calibration conversions of four ticks), and the
same bench moved by 10 ns.

Time reversal in the co-simulation
----------------------------------

A ranging run at 10 kOhm stopped on "time reversal in Icarus Shim VPI". When
the controller's output changed inside an accepted analog step, d_cosim cut the
next step back to 0.33 ns after the change; that shorter step then failed, and
the solver retried at a time that Icarus had already passed. With an output
delay of 10 ns the same happened during calibration. The model's output delay
is now 100 ns, so an output inside an accepted step is handed over with the
rest of its delay and the step is not cut back. The outputs follow their clock
edge by 100 ns, a constant that calibration removes from the counts.
