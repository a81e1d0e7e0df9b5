Design failures
===============

Each entry names the failure, its cause and the fix. Figures come from
signoff sim runs on the schematic, or on the extracted latch core where an
entry says so, at the corner given.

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

Icarus had also consumed gated-clock edges inside analog steps that the solver
then retried, which voided runs on the same message. A toggle on the gated
clock, bridged to an analog node, makes every rising gated edge an analog time
point.

Hold devices leaked onto the floating gates
-------------------------------------------

MHOLDL and MHOLDR hold the latch gates at VDD while the latch is off. At
L = 0.15 um they leaked about 0.7 nA each at the fast corner with the 0.34 V
that lies across them while the gates float, and more on dies whose devices
drew a low threshold. The leak moves a floating gate during regeneration, most
for the small residues that regenerate longest. On ten dies at the fast corner
the four decision residues landed -1.99 to +1.51 counts from their
interpolated thresholds (decision bench, 1.62 and 1.98 V). At L = 1 um the
same device leaks about 0.6 pA and the landings are -0.43 to -0.07 counts.

IDAC switches out of compliance at 1.62 V
-----------------------------------------

With two regular-Vt transmission gates in series, at the slow corner the NMOS
devices stopped conducting above 0.65 V on SENSE_P and the PMOS devices needed
over 1.2 V of gate drive. The unit drains rose to 1.33 V and the current fell
1.11% from 0.2 to 1.1 V (compliance bench, c = 0, 0.93% at c = 1, 0.51% at
tt). Wider regular-Vt devices still left the drains at 1.25 V. The series
switches are now low-Vt PMOS, and the change is 0.16% (slow), 0.20% (tt) and
0.26% (fast).

Two idle low-Vt PMOS switches in series, with their middle node floating,
then leaked 461 nA into SENSE_P at the fast corner. An NMOS clamp now holds the
middle node at VSS while the group is idle, and the idle leakage is -0.021 nA
at the fast corner. With the unit-side switches 0.35 um long the idle groups
drew 3.28 uA from VDD into the clamps at the fast corner. At 0.75 um they draw
0.56 uA, and the idle current at tt is unchanged at 0.41 uA.

Gated buffer tail kicked the reference
--------------------------------------

With the gate-line buffer's 100 nA idle tail removed, its input node drifted to
VDD between samples, and restoring it at GBUF_PRE moved IBIAS by 48 mV and VCM
by 16 mV. One tick after turn-on the 10 kOhm drop read 3.4% high (tt). The tail
stays on.

Buffer tail fed from VCM
------------------------

At ss, 1.98 V, -40 C the 10 kOhm drop one tick after turn-on read 0.069% above
its settled value (settle bench, a crossing of the ranges), and 0.055% at fs,
1.62 V, 85 C. The gate-line buffer's idle and boost tails took their gate from
VCM, which dips 34 mV when the IDAC and the sampling switches turn on and
recovers over about 10 us. The boost current fell from 2.6 to 1.1 uA at
turn-on and was still 7% low a tick later, and through the input pair this held
IBIAS, and the line with it, 0.12 mV low. The tails now mirror a 100 nA NMOS
diode of their own, fed from IBIAS through a unit copy. The idle current at tt
rose from 0.41 to 0.52 uA.

With the tails off VCM the figure read 0.103% at fs, 1.62 V, 85 C. The mirror
load, low-Vt at W = 32 um, carried the idle tail at 40 mV of Vsg, so its diode
sat in triode and the offset was 23 mV at idle against 6 mV at full current.
When GBUF_PRE raised the tail, the buffer input fell 19 mV, and CAZ coupled the
step onto the idle line and the reference. The load is now 4 by 4 um, the step
6.4 mV, and the figure at most 0.045% at every crossing.

From 0.2 to 1.1 V on SENSE_P the excitation current fell 0.531% at fs, 1.62 V,
85 C (compliance bench, c = 1). About 0.07% came from the reference, which was
still recovering from the GBUF_PRE kick during the sweep, and the rest from the
unit, whose mirror device keeps only 0.31 V at that corner. The buffer fixes
removed the first part, and the drift is -0.464% there.

Latch and detector
------------------

- ngspice's default reltol of 1e-3 moved the resolve times by about 40 ns and
  the 14.1 mV count error by about a count, because regeneration amplifies
  truncation error. The latch bench runs at 1e-5, which agrees with 1e-6; the
  whole-circuit calibration bench at 1e-4 gave the same count error as 1e-5.
- A 0.6 uA tail limited how fast OUTL could fall, so 40 mV lay outside the
  linear range and the interpolation error was about 5 counts. The tail is 16
  copies of ILAT.
- A 2/4 um transfer switch drew channel charge from OUTL and put about 0.4 mV
  of residue offset into every transfer. It is now made of 0.42 um devices.
- With 1 to 2 um PMOS devices the auto-zero had not settled, and OUTL moved 4 to
  13 mV between sampling and transfer. The PMOS devices are 6 um wide.
- A single-ended starved-inverter detector gave count errors of 1.6 to 1.7
  counts from the common-mode step of the residue. The detector is now
  differential.
- Unequal detector input devices kicked OUTL 1.5 mV more than OUTR when
  DET_EN switched the detector on. The input devices are equal and the skew
  sits in the mirror.
- Before the layout, the schematic carried attenuating units of 30 um and
  wire estimates, and the balance bench read OUTL 27.15 pF, OUTR 27.38 pF, TOP
  1.021 pF and C_S 0.9985 pF, an attenuation of 27.19 and a balance of -0.86%
  (tt), which the extracted layout does not reproduce. The drawn units and
  the trim pair are set to the extraction, as the next entry describes,
  and the schematic carries the drawn sizes (attenuation 27.65, balance
  -0.18%).
- With attenuating units of 28.9 um and a 24 um trim pair, the extracted
  attenuation was 26.72 at tt (OUTL 28.37 pF, C_S 1.062 pF). Magic counts the
  metal overlap inside each MIM plate as wiring (about 150 fF a stacked site),
  and the plate wiring adds about 6% to C_S. The units are now 29.33 um and
  the trim pair 24.47 um, which gives 27.50.
- On the first extracted layout the decision residues landed up to +1.88
  counts from their thresholds at tt (decision bench, +1.38 counts for the
  14.1 mV residue in logcal), against 0.03 counts on the schematic. The BOT0
  track ran beside the TOP track, and the OUTL track beside BOT0, so unit 0
  coupled 13.7 fF to TOP and 1.5 fF to OUTL against 6.8 fF and 0.07 fF for
  each BOT7 unit. The 5 mV residue was 5.5% more than an eighth of the 40 mV
  one, which bends the interpolation. A VSS track now separates TOP from the
  bottom-plate tracks, and BOT0 and BOT7 lie beyond the other nets, which
  leaves unit 0 about 1% over its share.
- That 1% still put the step-up residue 0.43 counts late at tt and 0.56 at
  slow (model bench on the extracted core, 1.62 V, nominal die). The transfer
  switch stood beside unit 0's switches in both switch rows, and BOT0's joiner
  lay nearer TOP's than BOT7's, so BOT0 coupled 7.5 fF to TOP and 0.56 fF to
  OUTL against 46.5 fF and 0.67 fF for all seven BOT7 units. The transfer
  switches now end their rows, TOP is joined on the other side of the rows and
  BOT0 outermost, and unit 0 is 0.06% over its share. The step-up residue lands
  0.10 counts late at tt and 0.29 at slow, against 0.10 and 0.16 on the
  schematic, so the share no longer accounts for the slow figure.
- Measured at 1 MHz, the balance bench read C_S as 0.89 pF at the slow corner
  and the balance as -0.98%, because the transfer gate's resistance at
  mid-rail, 1.62 V and -40 C was no longer small against C_S's reactance. The
  bench measures at 100 kHz (slow: C_S 1.20 pF, balance -0.02%).
- The detector output rose at DET_EN before IDET had settled, so DONE came
  within 0.12 us. That node is now held low while the detector is disabled.
- A single W = 12 um tail against a diode of another size gave another mirror
  ratio, moving tau from 1.73 to 1.33 us. The tail is built from units of the
  diode's size.

Amplifier
---------

- A plain folded cascode slewed at only 0.4 to 0.5 uA within the 3 uA budget,
  and the error 25 us after the ADC connected was 0.5 to 2.2%. The recycling
  folded cascode slews at about 2.5 uA with twice the gm.
- Large mirror units (0.75 pF on a 50 nA tail reference) took about 7 us to
  bias, so X was sampled 57 mV low and VOUT was 23% high. Shorter and fewer
  units let X settle in about 5.5 us.
- Width ratios did not scale in the kit's models (a W = 8 PMOS against W = 1
  gave 0.5 uA for 1.6 uA). All ratios are made of identical units.
- With regular-Vt cascodes the fold nodes sat at 0.075 V and the gain was
  26 dB. Low-Vt NMOS cascodes put them at 0.15 to 0.17 V.
- Regular-Vt transmission gates reached 3.1 MOhm at 0.8 V at the slow corner,
  so Cs did not reach SENSE_P in time. The gates on AMP_SP and on the Cf output
  switches are low-Vt.
- ngspice's default gmin leaked about 1.2 pA into the
  floating summing node and drooped VOUT. The benches set gmin to 1e-15.
- Low-Vt switches on X leaked when hot (0.011% of drift at the fast corner), so
  MXV1 and MXV2 are minimum regular-Vt devices. MXO1 is low-Vt, because the T
  switch holds XM on VCM while it is open and no voltage lies across it. The
  hold drift at the fast corner stays at 0.0019%.
- With the amplifier on its real bias, the output read 0.295% high at gain 2.0
  and 0.4 V out (fast). When AMP_XO fell, the T switch between X and OUT left
  -0.2 mV on X, because at VCM = 0.54 V and 1.98 V the NMOS half had about 1 V
  of overdrive and the PMOS half very little. MXO2 is now three widths in two
  fingers. Its overlap charge grows with VDD as the channel charge of MXO1
  does, so X moves by +0.12 to +0.16 mV at every corner, and the output error
  is -0.113 to -0.017% over every gain, both output levels and every corner.
- The unity-gain loop through AMP_XO had 62.1 degrees of phase margin at the
  slow corner, against 86 degrees at tt. At VCM = 0.66 V, 1.62 V and -40 C the
  regular-Vt NMOS halves of the T switch barely conducted and the PMOS halves
  were off, so the switch and the 1 pF on X made a pole near 1 MHz. MXO1 and
  MXO3 are now low-Vt, and the margin is 83.5 degrees.
- DIBL at 1.98 V raised the amplifier current to 3.08 uA. A 25-unit tail and a
  longer device on the NMOS cascode line brought it to 2.94 uA. With the real
  bias in the amp bench it read 3.44 to 3.56 uA at the fast corner, and after
  the input split below 3.13 to 3.27 uA.
- At fs, 1.62 V and 85 C the output was 0.064% off 25 us after the ADC
  connected (gain 2.0, 1.2 V out, a crossing of the ranges). The kick pulled
  OUT to 0.43 V and X down 176 mV, and the recovery was nearly linear with a
  time constant of 3.4 us, because the slow, hot PMOS inputs gave only 17 /V of
  gm/Id and the even input split spent half the tail current in the folds. Each
  input side is now one 10 um unit into the recycling diode and three into the
  fold, with 1:5 mirrors and a 31-unit tail, and IOTA is one 100 nA copy. The
  time constant is 2.8 us and the error at most 0.015% at every corner and
  crossing.

Controller
----------

- OpenSTA gives top-level ports no driver, so the CLK_CNT pin charge (0.43 uW)
  was missing from the logic power. The power script adds C V^2 f for each
  input net.
- LAT_ST and LAT_SN7 were the OR of a transfer term and a sequencer term that
  switched on the same edge at back-to-back conversions, and a falling-edge
  register took over half a tick earlier. Since every conversion now follows an
  idle tick, no conversion follows another directly and those registers are
  gone.

Benches
-------

- The attenuation read from OUTL's step 80 ns after the transfer, with the
  latch running, came out 27.0 at a 40 mV transfer and 27.3 from small drops
  (tt). The transfer switch had not finished by then, and regeneration was
  already pulling OUTL further. With the latch tail held off nothing
  regenerates, and the step a microsecond after the transfer gives 27.18 for
  drops from 50 to 900 mV. latch_offset measures it that way.
- With transient steps of up to 1 us, the decision bench's 5 mV time moved by
  about 100 ns (three counts) against steps of 0.1 us, and the residues landed
  a count away from their thresholds at tt. The bench first kept steps of 0.1 us
  throughout (148 s a die at fast). It now takes steps of up to 1 us and gives
  ngspice a PWL corner every 0.1 us for 7 us after each transfer, which holds
  the step while the latch regenerates. On fast, 1.62 V, die 1 the six times
  then agree with the 0.1 us run within 3 ns and the landing within 0.03 count,
  in 40 s. A 1 MHz sine on a guard capacitor in place of the corners was 4 ns
  off, and a PULSE source with the same period was not honoured (100 ns off).
- The idac bench run with 1 us steps and each current read at one instant in
  place of its 0.5 us average gave one-tick currents from 16 to 250 nA at
  0.1 uA over 30 dies. The bench keeps steps of 0.2 us and the averages.
- Trapezoidal integration rang on the compliance bench's 100 Ohm meter and gave
  currents 8% off. The bench integrates with gear.
- In the first CI run on the extracted core, 4 of the 40 offset dies read
  -0.34 to -0.47 mV against +0.04 to +0.14 mV for the rest (sigma 0.151 mV,
  slow). With gmin at 1e-15 the operating point failed on those dies, and
  ngspice's transient fallback left IBIAS and the gate line at 0.2 V. The
  reference then took about 100 us to charge the line's 55 pF, so the latch
  tail ran at several times its current through the conversion. latch_offset
  keeps ngspice's default gmin, with which every die converges, and the same
  die reads +0.106 mV.
- latch_offset bisected the drop over ten halvings, twelve transient runs a
  die. It now takes the offset from the resolve times of two drops either side
  of it, in one run with the attenuation. With 5 mV of residue each side the
  pair read the offset 0.07 mV low (slow, die 1), by an amount that grew with
  the split at which the times were taken, because the two signs no longer
  regenerate alike. At 0.5 mV each side it read 1 to 5 uV low, and at 0.25 mV
  0.4 to 2.4 uV low, against a bisection of fourteen halvings on dies 1 to 6.
  Transient steps of up to 1 us moved the 0.25 mV pair's offset by 2 uV, so
  the bench takes steps of up to 0.2 us.
- With the amplifier and its lines in the model's latch deck a run took about
  2.5 times as long. At reltol 1e-4 in place of 1e-5 it took 41% less, and the
  six times of the nominal die at tt moved by at most 1.3 ns, but on one slow
  die of the CI run the 5 mV time moved by 8.5 ns (0.27 count) and that die's
  noise margin fell from 2.01 to 1.74. The deck stays at 1e-5.
- With the amplifier in the calibration bench and gmin at 1e-15, the run at
  ss, 1.98 V and -40 C (make crossings) found no operating point and began
  from a transient one. Calibration then ran while the bias settled, the four
  start-up 5 mV counts read 95, 144, 155 and 158, and the 14.1 mV count lay
  12.7 counts off. The bench keeps ngspice's default gmin, with which that
  crossing reads 0.66 count and the corners of the configuration are
  unchanged, and the calibration and ranging readers refuse a run that began
  from a transient operating point.
- signoff sim simulates the netlists as last built, so a run made after a
  schematic change and before make netlists judged the old circuit. Netlists
  are rebuilt before every bench run.

Step-up threshold on the edge of the keep band
----------------------------------------------

With the step-up threshold at a 0.225 V drop (fraction 243), a sensor whose
drop lies just above it must keep its current but reads within a count of the
threshold. The 2.28 MOhm sensor of the 15-sensor sweep drops 0.2276 V at
0.1 uA, 0.35 count above it, and the model gave a wrong-sub-range probability
of about 0.3 per sample. Each step threshold now sits at the geometric middle
of the band where either decision is right: 0.212 V between 0.2 and 0.225 V
(fraction 213), and 1.035 V between 0.975 and 1.1 V (fraction 994). Every
sensor in the keep band then lies 0.06 e-fold, or 2.5 counts or more, from a
step threshold. The step-up threshold later moved to 0.213 V, as the entry on
the noise margin at the fast corner describes.

Latch decided on the gates' stored noise
----------------------------------------

The model took the latch's noise as that of OUTL against OUTR in auto-zero,
times the square root of two, about 31 uV at tt. What the latch regenerates on
is the difference of its gates when LAT_AZ falls, where each auto-zero switch
leaves its kT/C on the gate with CCL or CCR: 71 uV on the extracted core at
tt and 1.62 V, and 75 uV with the regeneration's own noise. With that noise the
nominal die reached a wrong-sub-range probability of 1e-4 at a drop of 0.2 or
0.225 V when the noise grew by 1.19 times (tt), against the factor of 2 that the
noise_margin row asks. CCL and CCR are now 20.3 pF, stacked MIM with the gate on
the middle plate, and the decided noise is 35 uV at tt and 39 uV at fast.

Model decks gave the latch core other mismatch draws
----------------------------------------------------

The model's decks placed vinlog_bias first so that one die's draws served them
all, but the latch core followed a different number of line cells in each deck,
and the kit draws each device's mismatch in netlist order. At one seed an
inverter device of the core had a threshold shift of -2.56 mV in the decision
deck and +4.46 mV in the noise deck, so the model joined the law of one die with
the noise of another. The bias cell, the latch core and the detector now come
first in every deck, and the same device reads +0.27 mV in both.

Latch tail moved with the amplifier's state
-------------------------------------------

With the threshold samples of the model's latch deck driven as a sample drives
them, the step-up residue landed 0.44 counts early at the fast corner (1.62 V,
nominal die), against 0.06 counts with the OTA lines held low. While the OTA is
off, AMP_XV and AMP_XO hold X and OUT on VCM, and when hot the off amplifier
leaks into VCM. VCM therefore sat 0.13 mV lower in the calibration conversions
than in the samples, and the gated copies' reference, mirrored from VCM, gave
the latch tail 0.3% more current in the samples, which shortens every sample's
count in proportion. The gated copies' reference now mirrors the buffer tail's
diode, which nothing outside the bias loads, and the same residue lands 0.11
counts early.

Calibration benches left the OTA copy unloaded
----------------------------------------------

logcal and model_agree drove OTA_EN into the bias cell without the amplifier,
so the IOTA copy drove a floating node while the OTA was on. Both now hold the
amplifier with its lines, as the whole circuit does. In logcal at tt the
background counts then read 1 count from the start-up averages where they read
0 (0.50 count unquantised, against 0.02), and the 14.1 mV count error moved from
0.395 to 0.410 counts.

Latch memory through the coupling capacitors
--------------------------------------------

With CCL and CCR at 20.3 pF, a 5 mV calibration conversion that followed a
40 mV one with LAT_EN held high resolved 19 ns (0.62 count) later than one
after idle on the nominal die at tt, and about 1.8 counts later on one die of
ten (model bench's latch deck with a 40 mV conversion ahead of the 5 mV one,
1.62 V). The resolved latch leaves its decision on the coupling capacitors, and
three ticks of auto-zero through the starved tail do not clear it. Three of the
four start-up 5 mV conversions follow a 40 mV one and every background one
follows idle, so the start-up thresholds lay up to 1.4 counts from the running
ones, and counted so in the model the worst die's noise margin fell to 1.23
(tt). Every calibration conversion now follows an idle tick, in which LAT_EN is
low and the latch is reset, and the two kinds of 5 mV conversion agree within
0.01 count. Calibration takes 40 ticks instead of 32.

Reset current through the coupling capacitors
---------------------------------------------

With CCL and CCR at 20.3 pF and the idle tick before every calibration
conversion, the average power at 10 kOhm read 9.43 uW at tt, against 7.48 uW
with 1.27 pF and no idle ticks (power bench, CI run of 43ad37a). The active
charge of a sample was 3.19 nC against 2.29 nC. When LAT_EN falls, the hold
devices charge each gate to VDD through its coupling capacitor, and at 0.42 um
wide they took microseconds to do so, while the inverters' PMOS devices
conducted into the devices that pull the latch nodes to VSS. At 2, 4 and 8 um
the active charge read 2.69, 2.60 and 2.57 nC (the same run's power deck with
the widths edited). The hold devices are 4 um wide, and the power is 8.16 uW.
Their leakage onto a floating gate grows with the width, and the gate's
capacitance grew 16 times, so a gate drifts less than it did at 0.42 um and
1.27 pF.

Noise margin at the fast corner
-------------------------------

With the decided noise of the 20.3 pF coupling capacitors, the fast corner's
worst die reached a noise margin of 1.19, and 1.63 once the gated copies'
reference left VCM (10 dies, 1.62 V). Its limit was the 0.2 V edge, where a
sample must step up, and the step-up threshold sat at the geometric middle of
the 0.2 to 0.225 V band. The count noise of a drop grows as the drop falls, by
12% from 0.225 to 0.2 V, and at the fast corner the residues land early, so the
threshold was nearer in noise to the low edge. Raising the fraction moves the
limit to the 0.225 V edge at the slow corner, whose residues land late. The
worst die of the three corners reads 1.63 at fraction 213, 1.87 at 215 and 2.00
at 216 and 217, and 216 (0.213 V) is used. The three attempts are recorded in
runs/noise_margin. The fast corner's worst die stays at 2.00 or a little less.
Once the hold devices were widened, which drew the dies anew, it read 1.90, so
the row stays open.

Latch deck without an operating point
-------------------------------------

With gmin at 1e-15 in the latch deck, two of ten slow dies found no operating
point, and ngspice began from a transient one. The bias was still settling
through the two calibration conversions, which resolved 2 us early, and the
model read a wrong-sub-range probability of 1 for those dies. The deck now
keeps ngspice's default gmin, with which every die converges; on a die that
converged before, the times moved by less than 0.1 ns. The model bench now
refuses a block run that starts from a transient operating point.

Mirror matching against gate-line settling
------------------------------------------

The untrimmed currents spread by 4.3% (25.6 uA) to 6.2% (0.1 uA) at 3 sigma,
against the 2% stretch rows, because each unit mirror device and the reference
are single pfet_01v8_lvt devices of L = 20 um, the longest that the kit's
models take. Stacking four 2 x 20 um devices in series in every unit and in the
reference brought the spread to 1.07% to 1.85%, but the unit gate line grew to
several times its capacitance. At turn-on the line then dipped by up to
100 mV, and the 10 kOhm drop one tick later read 0.076% high at the fast corner
against the 0.05% of idac_turn_on. Doubling the buffer's boost tail to 38 uA
settled the line within the tick, and raised the average power at tt from
7.48 to 11.35 uW, above the 10 uW row. The design keeps the single device. The
three attempts are recorded in runs/idac_mismatch.
