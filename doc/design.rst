vinlog design reference
=======================

vinlog measures a resistive sensor of 10 kOhm to 10 MOhm at 1.2 kS/s. A
cascoded PMOS current DAC drives the sensor with one of five currents, the
drop is sampled on C_S (1 pF) and shifted into a small residue at the
metastable point of an auto-zeroed, tail-starved latch, and the time the latch
takes to resolve, counted at 32 MHz, is the logarithm of the residue. The count
picks one of three amplifier gains, and a reading beyond the step thresholds
moves the current one step for the next sample. A switched-capacitor amplifier
then scales the drop into 0.4 to 1.2 V for the microcontroller's ADC.

The architecture follows the logarithmic sub-ranging interface of Choi, Gu,
Blaauw and Sylvester, "Wide Input Range 1.7 uW 1.2kS/s Resistive Sensor
Interface Circuit with 1 cycle/sample Logarithmic Sub-Ranging" (sections
Logarithmic Sub-Range Detector and Resistance to Digital Conversion).

Sub-ranges
----------

The current index c runs from 0 (25.6 uA) to 4 (0.1 uA) and the gain index g
from 0 (gain 2.0) to 2 (gain 1.0). The sub-range code is s = 3c + g and the
microcontroller recovers R = VOUT / (G(g) I(c)).

=====  =========  ============================
c      Current    Sensor range, 0.2 to 1.1 V
=====  =========  ============================
0      25.6 uA    7.8 k to 43 k
1      6.4 uA     31 k to 172 k
2      1.6 uA     125 k to 688 k
3      0.4 uA     500 k to 2.75 M
4      0.1 uA     2.0 M to 11 M
=====  =========  ============================

=====  ===============  =========================
g      Gain (Cs/Cf)     Drop for 0.4 to 1.2 V out
=====  ===============  =========================
0      2.0 (10/5)       0.20 to 0.60 V
1      1.43 (10/7)      0.28 to 0.84 V
2      1.0 (10/10)      0.40 to 1.20 V
=====  ===============  =========================

The residue is r = V_drop / 27.5, so 0.2 and 1.1 V give 7.3 and 40 mV. The
thresholds are fractions of the calibrated span between the 5 mV count c5 and
the 40 mV count c40, measured from c5. The count falls as the residue grows.

===========================  =======  ========  ========
Decision                     Drop     Residue   Fraction
===========================  =======  ========  ========
step current up, below       0.225 V  8.18 mV   0.237
gain 2.0 to 1.43             0.410 V  14.9 mV   0.525
gain 1.43 to 1.0             0.580 V  21.1 mV   0.692
step current down, above     0.975 V  35.5 mV   0.942
===========================  =======  ========  ========

A counter that saturates, or a latch that resolves the wrong way, reads as
below the window. A current source out of compliance reads as above it. The
current index saturates at 0 and 4, and a sample that stays at a clamped index
is amplified and marked valid.

Blocks
------

Leaf blocks are xschem schematics under xschem/, netlisted by ``make
netlists``. The levels above them are SPICE under spice/. Every control line
from the controller reaches the analog blocks through a sky130_fd_sc_hd cell,
which gives each line and its complement (suffix _N) real edges.

==================  ======  =================================================
Block               View    Contents
==================  ======  =================================================
vinlog_bias         xschem  IBIAS reference, auto-zeroed buffer for the unit
                            gate line VB, VCM, gated bias currents
vinlog_idac         xschem  256 cascoded PMOS units of 100 nA in cumulative
                            groups of 1, 3, 12, 48 and 192, two series
                            low-Vt PMOS switches a group with the middle
                            node clamped while idle
vinlog_latch_core   xschem  C_S of 8 units with bottom-plate switches,
                    Magic   attenuating capacitors, capacitively coupled
                            auto-zeroed inverters with a starved tail
vinlog_resolve      xschem  differential detector starved from IDET, gain
                            stage, inverter and AND with DET_EN
vinlog_ota          xschem  recycling folded-cascode OTA, PMOS input pair at
                            VCM, output high impedance while off
vinlog_sccap        xschem  Cs of 10 units of 50 fF, Cf of 5, 2 and 3 units,
                            amplifier switches
vinlog_scamp        SPICE   vinlog_ota with vinlog_sccap
vinlog_analog       SPICE   every analog block and the control-line cells
vinlog              SPICE   vinlog_analog with the controller (d_cosim)
vinlog_ctrl         SV      sequencer, clock gate, counter, calibration,
                            decision, current stepping, outputs
==================  ======  =================================================

Bias and excitation
~~~~~~~~~~~~~~~~~~~

The reference is one IDAC unit and its cascode, diode-connected at the cascode
drain and fed by the 100 nA that the bench draws out of IBIAS. Mirror and
cascode share one gate line; the cascode is wide and in weak inversion, so the
mirror device keeps about 0.3 V of drain-source voltage. An idle unit carries
no current and sits in triode, and at turn-on it releases part of its channel
charge onto the shared line. The line therefore follows the reference through a
switch while the IDAC is idle, and is driven by an auto-zeroed buffer while the
IDAC is on. The buffer stores its offset on a 4 pF capacitor during idle ticks
and runs at full current (GBUF_PRE) from a tick before the IDAC turns on, so the
offset it stores is the one it has while driving. It keeps the line for half a
tick after the IDAC turns off, so the units' turn-off charge is absorbed by the
buffer rather than by the reference, from which VCM is fed.

VCM is the gate of a diode-connected NMOS at 100 nA, 0.53 to 0.65 V over the
corners. The gated bias currents ILAT, IDET and IOTA are copies of a second
PMOS reference, so their switching leaves the IDAC line undisturbed.

Each IDAC group reaches SENSE_P through two low-Vt PMOS switches in series,
gated by the group's enable complement, and an NMOS clamp holds the node between
them at VSS while the group is idle. The switch on SENSE_P then sees at least
0.5 V of reverse gate drive, so an idle group adds only junction leakage to the
sensor node. The switch on the unit side is 0.75 um long to limit its leakage
into the clamp when hot. With its gate at VSS the pair works as a common-gate
stage, so the unit drains stay between about 0.55 and 1.14 V while SENSE_P
moves from 0.2 to 1.1 V, and the excitation current changes by at most 0.26%
over that window at tt, slow and fast, and by at most 0.46% at 1.62 V and 85 C.

The buffer's idle and boost tails mirror a 100 nA NMOS diode of their own, fed
from IBIAS through a unit copy, because VCM dips when the IDAC and the sampling
switches turn on. Its mirror load is 4 um by 4 um, so that the load stays in
saturation at the idle tail when hot and the offset stored at idle is close to
the one at full current. The buffer is a single-stage amplifier whose dominant
pole is the gate line itself, and its loop keeps about 90 degrees of phase margin at every corner with
the IDAC on at c = 0 and c = 4. Its 100 nA idle tail stays on between samples
because it holds the buffer's input node at its stored level.

Latch and detector
~~~~~~~~~~~~~~~~~~

C_S is 8 MIM units of 125 fF. The latch nodes OUTL and OUTR carry about
27.5 pF each, which sets both the attenuation (27.5 at tt, 28.0 at the slow and
fast corners) and the regeneration time constant (1.29 to 1.35 us). Each
inverter is auto-zeroed at its own trip point and coupled to the other through
1.27 pF, so the stored trip points cancel the inverters' mismatch. The tail is
16 copies of ILAT (1.6 uA). While LAT_EN is low the gates sit at VDD and the
latch nodes at VSS, and the block draws only leakage. The devices that hold the
gates at VDD are 1 um long, because the gates float during regeneration with
about 0.34 V across them and a short device leaks enough when hot to move the
decisions by counts.

The detector compares INR against INL differentially and trips when INR
exceeds INL by about 100 mV, so only a resolution in the direction the residue
drives raises DONE. A single-ended detector had given count errors of 1.6
counts from the common-mode step of the residue.

Latch core layout
~~~~~~~~~~~~~~~~~

The latch core is drawn by one Magic Tcl script (layout/vinlog_latch_core.tcl)
from the kit's device generators, and covers 38,861 um2.
Sources and drains drop on metal 2 to metal 3 tracks, and gates rise to tracks
above each row. The inverters are split in halves in ABBA order with dummies at
the row ends, and their single-finger switches are mirrored about the latch
axis. CCL and CCR are mirrored one above the other. C_S is one row of eight
units and two dummies, with unit 0 in the middle. The attenuating capacitors are
cap_mim_m3_2 stacked over cap_mim_m3_1, with both outer plates on VSS and the
latch node on metal 4 between them, in 16 sites in columns OUTL, OUTR, OUTR,
OUTL, so both nodes see the same gradient. CATTL and CATTR are 14 and 16 units
of 29.22 um, and the CTRIM pair of 24.34 um sets the extracted OUTL to 27.5
times C_S. The tracks of the C_S row keep a VSS track between TOP and the
bottom-plate tracks, and BOT0 and BOT7 away from TOP and OUTL, so that each
unit's bottom plate couples to the latch input in proportion to its share of
C_S.

Magic's extraction counts the metal overlap inside each MIM plate as wiring,
about 150 fF a stacked site, and the trim is set to that extraction, which is
the netlist that every bench simulates. If the overlap is in fact shielded by
the plates, the attenuation in silicon is about 4% lower, an error that the
calibration removes from the counts.

The balance bench (configuration vinlog_latch_core) measures the node
capacitances at 100 kHz in the transfer state with the tail held off (tt).

==========================  =======================  ==========  =========
Figure                      Schematic, wire          Schematic   Extracted
                            estimates, 30 um units
==========================  =======================  ==========  =========
OUTL total                  27.15 pF                 27.61 pF    28.98 pF
OUTR total                  27.38 pF                 27.66 pF    29.00 pF
TOP (C_S with its wiring)   1.021 pF                 1.001 pF    1.075 pF
C_S                         0.9985 pF                0.9985 pF   1.054 pF
Attenuation                 27.19                    27.65       27.50
Balance of OUTL and OUTR    -0.86%                   -0.18%      -0.06%
==========================  =======================  ==========  =========

At the slow and fast corners the extracted attenuation is 27.15 and 27.95, with
balances of -0.01% and -0.12%.

Amplifier
~~~~~~~~~

The OTA is a recycling folded cascode. Each input side is split 1:3 between the
recycling diode and the fold, with 1:5 recycling mirrors, so 10 to 16% of the
tail stays in each fold. For the same supply current this gives more gm and
slew than a plain folded cascode or an even split, and the output slews at 2.5
to 4.7 uA after the ADC kick. With its bias the amplifier draws 2.5 to 3.3 uA
while on. While the
OTA is off its output is high impedance, and AMP_XV and AMP_XO both hold X and
OUT on VCM. Turning the OTA on at A-1 therefore starts from a settled unity-gain
state and moves the sampled sensor node by only about 1 mV; with OUT parked at
VSS instead, X was pulled 0.5 V and the 10 MOhm sensor node was 0.5% high when
Cs sampled.

The amplifier's share of the recovered-resistance error is 0.25%. Its offset is
auto-zeroed at OUT = VCM, so the finite loop gain (53 to 67 dB in amplify)
gives an error proportional to VCM - OUT, +0.08 to +0.14% at 0.4 V out and
about -0.06% at 1.2 V out at gain 2.0. The T switch that opens X from OUT is
sized so that its charge on X is the same at every corner.

Block ports
~~~~~~~~~~~

Port order in each list is the subcircuit's port order. Bias currents are
sourced from VDD into a diode-connected NMOS inside the block that uses them,
and are zero while their enable is low. Each control line is followed by its
complement where a block uses both.

vinlog_bias

===================  =====  ===================================================
Port                 Dir    Description
===================  =====  ===================================================
VDD, VSS             sup
IBIAS                io     100 nA drawn out of the pin by the bench
VB                   out    unit gate line, about VDD - 0.75 V
VCM                  out    0.6 V for the OTA and the summing node
GBUF_PRE             in     gate-line buffer at full current
GBUF_EN, GBUF_EN_N   in     gate-line buffer drives VB
LAT_EN, LAT_EN_N     in     latch bias on
DET_EN, DET_EN_N     in     detector bias on
OTA_EN, OTA_EN_N     in     OTA bias on
ILAT                 out    100 nA into the latch core
IDET                 out    100 nA into the resolve detector
IOTA                 out    100 nA into the OTA
===================  =====  ===================================================

vinlog_idac: VDD, VSS, VB, EN0 to EN4, EN0_N to EN4_N, OUT. Group k carries
1, 3, 12, 48 and 192 units for k = 0 to 4, and is on while c <= 4 - k.

vinlog_latch_core: VDD, VSS, ILAT, SENSE_P, SENSE_N, VCAL, LAT_EN, LAT_EN_N,
LAT_AZ, LAT_AZ_N, LAT_ST, LAT_ST_N, LAT_SP, LAT_SP_N, LAT_SC0, LAT_SC0_N,
LAT_SC7, LAT_SC7_N, LAT_SN0, LAT_SN0_N, LAT_SN7, LAT_SN7_N, OUTL, OUTR. The
residue pulls OUTL down.

vinlog_resolve: VDD, VSS, IDET, DET_EN, DET_EN_N, INL, INR, DONE.

vinlog_ota: VDD, VSS, IOTA, OTA_EN, OTA_EN_N, INP, INN, OUT.

vinlog_sccap: VDD, VSS, SENSE_P, SENSE_N, VCM, X, OUT, AMP_XV, AMP_XV_N,
AMP_XO, AMP_XO_N, AMP_SP, AMP_SP_N, AMP_SN, AMP_SN_N, AMP_CF[2], AMP_CF[1],
AMP_CF[0], AMP_CF_N[2], AMP_CF_N[1], AMP_CF_N[0].

vinlog_scamp: VDD, VSS, IOTA, VCM, SENSE_P, SENSE_N, OUT, OTA_EN, OTA_EN_N,
then the vinlog_sccap lines from AMP_XV.

Control lines
~~~~~~~~~~~~~

==============  ============================================================
Line            High means
==============  ============================================================
IDAC_EN[4:0]    IDAC group k drives SENSE_P
GBUF_PRE        gate-line buffer at full current, from a tick before
                the IDAC turns on
GBUF_EN         gate-line buffer drives VB
LAT_EN          latch tail and bias on
LAT_AZ          latch auto-zero switches closed
LAT_ST          C_S top plates joined to the latch input
LAT_SP          every C_S bottom plate on SENSE_P
LAT_SC0         C_S unit 0 bottom plate on VCAL
LAT_SC7         C_S units 1 to 7 bottom plates on VCAL
LAT_SN0         C_S unit 0 bottom plate on SENSE_N
LAT_SN7         C_S units 1 to 7 bottom plates on SENSE_N
DET_EN          resolve detector on
OTA_EN          OTA and its bias on
AMP_XV          summing node X on VCM
AMP_XO          summing node X on OUT (OTA in unity gain)
AMP_SP          Cs input plate on SENSE_P
AMP_SN          Cs input plate on SENSE_N
AMP_CF[2:0]     bit k puts Cf group k (5, 2 and 3 units for k = 0, 1,
                2) on OUT, low puts its output plates on VSS; gain
                index g raises bits g to 0
==============  ============================================================

Sample schedule
---------------

A tick is one period of CLK_SEQ (13.02 us), 64 ticks a sample. In the tables,
r is the rising edge that starts a tick and f the falling edge half a tick
later. The latch samples the drop first, because the sub-range needs only 1%
settling, and C_S is released so that the sensor node settles to 0.05% with
less capacitance before Cs samples. The OTA is on a tick before Cs samples, so
that its input devices do not move the sampled charge.

=====================  =====================================================
Edge                   Action
=====================  =====================================================
0 - 1 r                GBUF_PRE (the last calibration tick for the first
                       period)
0 r                    IDAC_EN for current c, GBUF_EN, LAT_EN, LAT_AZ,
                       LAT_ST, LAT_SP, AMP_SP (AMP_XV and AMP_XO are
                       high while the OTA is off)
L r                    LAT_ST low: C_S top plates sampled
L f                    LAT_SP low: C_S released
L+1 r                  LAT_AZ low, DET_EN, counter window opens
second gated CLK_CNT   transfer: LAT_ST, LAT_SN0, LAT_SN7 high; the count
edge after L+1 r       starts on this edge and stops when DONE is seen
L+2 r                  window closed, LAT_EN, DET_EN, LAT_ST, LAT_SN* low;
                       thresholds compared, gain and next current chosen
A-1 r                  OTA_EN, AMP_XV low (OTA in unity gain through
                       AMP_XO)
A r                    AMP_XO low: Cs top plate sampled
A f                    AMP_SP low, IDAC_EN low
max(A+1, L+2) r        GBUF_EN and GBUF_PRE low
M r                    M = max(A, L+2) + 1: amplify, AMP_SN and AMP_CF for
                       gain g, unless the current steps
M+4 r                  hold, VALID high, RANGE updated
M+8 r                  VALID, AMP_SN, AMP_CF low, AMP_XO high
M+8 f                  OTA_EN low, AMP_XV high
M+8 to M+15            background calibration, a 5 mV and a 40 mV
                       conversion of four ticks each
=====================  =====================================================

==  ====  ====  ===
c   L     A     M
==  ====  ====  ===
0   2     2     5
1   2     2     5
2   2     2     5
3   6     6     9
4   14    23    24
==  ====  ====  ===

L is at least 2, so every conversion has three ticks of auto-zero before its
transfer. A latch that has just resolved must slew its 27.5 pF nodes back to
the trip point with a starved tail, and with one tick of tracking (L = 1) a
conversion that followed another read about four counts away from one that
followed an idle latch. Below c = 4 the latch and Cs sample on the same edge
(L = A), so the OTA's turn-on at A-1 kicks the sensor node a whole tick before
either samples and never falls in the latch's regeneration tick. GBUF_EN and
GBUF_PRE fall at max(A+1, L+2) r, after the latch has regenerated.

When the current steps, the amplify and hold ticks are skipped, VALID stays
low and STEP is high until the next decision. An OTA already on for Cs sampling
(c <= 3) is parked as at M+8, but at M r and M f; at c = 4 it is never turned
on.

A calibration conversion takes four ticks from t0, as a sample with L = 2:
LAT_EN, LAT_AZ and LAT_ST at t0 r with the bottom plates on VCAL (all eight
units for 40 mV; unit 0 on VCAL and units 1 to 7 on SENSE_N for 5 mV), LAT_ST
low at t0+2 r, the VCAL switches low at t0+2 f, and the transfer and count as
above from t0+3 r. The IDAC is off, so SENSE_P equals SENSE_N.

Calibration starts on the third CLK_SEQ rising edge after RST_N rises. Four
5 mV and four 40 mV conversions, alternating and averaged with two fractional
bits, set the four thresholds, CAL_DONE rises 32 ticks later and the first
sample period starts at once (0.54 sample periods after reset release).
RANGE_INIT is held from the edge that starts the first sample. Each later
period adds one conversion of each residue to running averages
(acc + count - acc/4, rounded), so the thresholds follow the latch's time
constant. Thresholds are held in 9.2 fixed point with the fractions 243, 538,
709 and 965 out of 1024; a count above a threshold reads as the smaller
residue.

Only the clock-gate cell (sky130_fd_sc_hd__dlclkp_1) sits on the free-running
CLK_CNT. Its enable opens at L+1 r; the transfer register and the 9-bit
counter start on the second gated edge, so LAT_AZ has fallen first, and a count
ends two gated edges after DONE.
