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
the 40 mV count c40, measured from c5, so a fraction f stands for a residue of
5 mV times 8 to the power f. The count falls as the residue grows.

===========================  =======  ========  ========
Decision                     Drop     Residue   Fraction
===========================  =======  ========  ========
step current up, below       0.213 V  7.75 mV   0.211
gain 2.0 to 1.43             0.410 V  14.9 mV   0.525
gain 1.43 to 1.0             0.580 V  21.1 mV   0.692
step current down, above     1.035 V  37.6 mV   0.971
===========================  =======  ========  ========

A drop below 0.2 V must step the current up and a drop above 1.1 V must step
it down. A sample whose drop lies between 0.225 and 0.975 V must keep its
current, so that a sensor near a range boundary does not hunt between two
currents. Either decision is right in the bands from 0.2 to 0.225 V and from
0.975 to 1.1 V. The step-down threshold lies at the geometric middle of its
band. The step-up threshold lies above the middle of its band, because the count
noise of a drop grows as the drop falls and the drops at the band's low edge
must step (see Decided noise). A sensor just stepped up then reads 4 x 0.213 =
0.853 V, below the step-down threshold by 0.19 e-fold, and a sensor just stepped
down reads 1.035 / 4 = 0.259 V, above the step-up threshold by 0.20 e-fold.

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
vinlog_idac_unit    xschem  one unit: a mirror device 20 um long and its
                            wide cascode on one gate line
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
vinlog_ctrl_x       SPICE   the controller's XSPICE wrapper: bridges, clock
                            gate and the d_cosim instance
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

VCM is the gate of a diode-connected NMOS at 100 nA, 0.54 to 0.66 V over the
corners (operating point of the schematic at tt, slow and fast). The gated bias
currents ILAT, IDET and IOTA are copies of a second PMOS reference, so their
switching leaves the IDAC line undisturbed. That reference is fed by an NMOS
mirror of the buffer tail's diode (below), not of VCM, because the amplifier
loads VCM while the OTA is off and not while it is on. When hot, that load moved
VCM by 0.13 mV and the latch tail by 0.3%, between the calibration conversions
and the samples.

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
switches turn on. The gated copies' reference mirrors the same diode. Its
mirror load is 4 um by 4 um, so that the load stays in saturation at the idle
tail when hot and the offset stored at idle is close to the one at full
current. The buffer is a single-stage amplifier whose dominant pole is the gate
line itself, and its loop keeps about 90 degrees of phase margin at every
corner with the IDAC on at c = 0 and c = 4. Its 100 nA idle tail stays on
between samples because it holds the buffer's input node at its stored level.

Latch and detector
~~~~~~~~~~~~~~~~~~

C_S is 8 MIM units of 125 fF. The latch nodes OUTL and OUTR carry about
27.5 pF each, which sets both the attenuation (27.5) and the regeneration time
constant (1.29 to 1.40 us at 1.62 V, model bench on the extracted core). Each
inverter is auto-zeroed at its own trip point and coupled to the other through
20.3 pF (CCL and CCR), so the stored trip points cancel the inverters'
mismatch. The kT/C of the auto-zero switches, stored on the gates with the
coupling capacitors, sets their size (Decided noise). The tail is 16 copies of
ILAT (1.6 uA). While LAT_EN is low
the gates sit at VDD and the latch nodes at VSS, and the block draws only
leakage. The devices that hold the gates at VDD are 1 um long, because the
gates float during regeneration with about 0.34 V across them and a short
device leaks enough when hot to move the decisions by counts. They are 4 um
wide, because at every reset they recharge CCL and CCR, and until the gates
reach VDD the inverters' PMOS devices conduct into the devices that pull the
latch nodes to VSS.

The detector compares INR against INL differentially and trips when INR
exceeds INL by about 100 mV, so only a resolution in the direction the residue
drives raises DONE, and the common-mode step of the residue does not trip it.

Decided noise
~~~~~~~~~~~~~

When LAT_AZ falls the gates float, and CCL and CCR keep GATEL - OUTR and
GATER - OUTL with whatever noise they held. With x_L and x_R the latch nodes'
departures from their trip points, d_L and d_R the errors kept on CCL and CCR,
g the inverters' transconductance and C the node capacitance,

    C dx_L/dt = -g (x_R + d_L),   C dx_R/dt = -g (x_L + d_R),

so the difference x_L - x_R grows from x_L(0) - x_R(0) - (d_L - d_R), which is
V(GATER) - V(GATEL) at the instant auto-zero opens. The noise of the gates'
difference in the auto-zero state is therefore what the latch regenerates on,
in the units of the residue that the transfer adds to OUTL. The inverters' own
noise during regeneration adds to it. For white noise its input-referred
variance, S_i / (4 g C) with S_i the noise current of the nodes, equals the
variance of OUTL - OUTR in the auto-zero state, where each inverter is closed
on itself. The decided noise is taken as

    v_n = sqrt(v_g^2 + v_o^2)

with v_g the noise of V(GATEL) - V(GATER) and v_o that of V(OUTL) - V(OUTR),
both from .noise over 1 kHz to 100 GHz in the tick before the transfer
(latch_noise.sp), and referred to the drop through the attenuation of 27.5.
The kT/C of C_S adds 2 uV of residue and the sensor's own noise less, so
neither is counted. ngspice has no periodic noise analysis, so v_n is an
estimate.

On the extracted core at 1.62 V with CCL and CCR of 1.27 pF, v_g was 71 uV and
v_o 24 uV at tt. Of v_g, 48 uV a side came from the auto-zero PMOS switches
(MAZPL, MAZPR), the kT/C of the gate node, and the inverters made most of the
rest. With 20.3 pF the nominal die reads as below (model bench with --samples 0
on the extracted core, 1.62 V, commit fdd6958).

======  ==========  ==========  ===========
Corner  v_g (uV)    v_o (uV)    v_n (uV)
======  ==========  ==========  ===========
tt      27.4        21.4        34.7
slow    25.8        22.5        34.2
fast    31.2        23.5        39.0
======  ==========  ==========  ===========

Latch core layout
~~~~~~~~~~~~~~~~~

The latch core is drawn by one Magic Tcl script (layout/vinlog_latch_core.tcl)
from the kit's device generators, and covers 45,922 um2.
Sources and drains drop on metal 2 to metal 3 tracks, and gates rise to tracks
above each row. The inverters are split in halves in ABBA order with dummies at
the row ends, and their single-finger switches are mirrored about the latch
axis. The MIM capacitors are cap_mim_m3_2 stacked over cap_mim_m3_1, each site
with its middle plate on metal 4 and its outer plates joined.

CCL and CCR are 6 sites each of 28.9 um in three rows of four columns, CCL in
the outer columns and CCR in the inner ones, so that both coupling capacitors
see the same gradient and both latch nodes nearly the same parasitics. The gate
is on the middle plate and the other latch node on both outer plates, which
shield the floating gate. Each column drops to a bus of its own below the
array, the outer buses lower.

The attenuating capacitors have both outer plates on VSS and the latch node on
the middle plate, in 16 sites in columns OUTL, OUTR, OUTR, OUTL, so both nodes
see the same gradient. CATTL and CATTR are 14 and 16 units of 29.12 um, and the
CTRIM pair of 24.32 um sets the extracted OUTL to 27.5 times C_S.

C_S is one row of eight units and two dummies, with unit 0 in the middle. Its
tracks keep a VSS track between TOP and the bottom-plate tracks. The transfer
switch ends each switch row, away from unit 0's switches, TOP is joined to the
right of the rows, and BOT0's joiner lies outermost on the left, beyond BOT7's.
Unit 0's bottom plate then couples 6.71 fF to TOP and OUTL against 6.62 fF for
each BOT7 unit (extracted), so each unit's share of the sampled charge is one
eighth within 0.1%.

Magic's extraction counts the metal overlap inside each MIM plate as wiring,
about 150 fF a stacked site, and the trim is set to that extraction, which is
the netlist that every bench simulates. If the overlap is in fact shielded by
the plates, the attenuation in silicon is about 4% lower, an error that the
calibration removes from the counts. In CCL and CCR the same overlap adds about
0.87 pF to each coupling capacitor.

The balance bench (configuration vinlog_latch_core) measures the node
capacitances at 100 kHz in the transfer state with the tail held off (tt). The
extracted column comes from signoff run on that configuration, and the
schematic column from the same bench on the schematic netlist.

==========================  ==========  =========
Figure                      Schematic   Extracted
==========================  ==========  =========
OUTL total                  27.44 pF    28.95 pF
OUTR total                  27.47 pF    28.96 pF
TOP (C_S with its wiring)   1.001 pF    1.072 pF
C_S                         0.9985 pF   1.053 pF
Attenuation                 27.48       27.50
Balance of OUTL and OUTR    -0.11%      -0.04%
==========================  ==========  =========

At the slow and fast corners the extracted attenuation is 27.12 and 27.98, with
balances of +0.01% and -0.11%.

Amplifier
~~~~~~~~~

The OTA is a recycling folded cascode. Each input side is split 1:3 between the
recycling diode and the fold, with 1:5 recycling mirrors, so 10 to 16% of the
tail stays in each fold. For the same supply current this gives more gm and
slew than a plain folded cascode or an even split, and the output slews at 2.5
to 4.7 uA after the ADC kick. With its bias the amplifier draws 2.5 to 3.3 uA
while on. While the OTA is off its output is high impedance, and AMP_XV and
AMP_XO both hold X and OUT on VCM. Turning the OTA on at A-1 therefore starts
from a settled unity-gain state and moves the sampled sensor node by only about
1 mV.

The amplifier's share of the recovered-resistance error is 0.25%. Its offset is
auto-zeroed at OUT = VCM, so the finite loop gain (53 to 67 dB in amplify)
gives an error proportional to VCM - OUT, +0.08 to +0.14% at 0.4 V out and
about -0.06% at 1.2 V out at gain 2.0. The T switch that opens X from OUT is
sized so that its charge on X is the same at every corner.

Ports
-----

Port order in each table is the order of the subcircuit or module. Bias
currents are sourced from VDD into a diode-connected NMOS inside the block that
uses them, and are zero while their enable is low. Each control line is
followed by its complement where a block uses both. IDAC group k carries 1, 3,
12, 48 or 192 units for k = 0 to 4, and is on while c <= 4 - k.

vinlog
~~~~~~

==========================  ======  ====================================================
Port                        Dir     Description
==========================  ======  ====================================================
VDD, VSS                    supply  1.62 to 1.98 V
IBIAS                       inout   bias reference, 100 nA drawn out of the pin by the
                                    bench
VCAL                        in      calibration reference, 1.100 V from the bench
SENSE_P                     inout   sensor high end, excitation current out; 0.2 to 1.1
                                    V above SENSE_N in range
SENSE_N                     in      sensor low end, Kelvin return
VOUT                        out     scaled drop, 0.4 to 1.2 V while VALID is high; on
                                    VCM while the OTA is off
CLK_SEQ                     in      76.8 kHz sequencing clock, one tick a period, 64
                                    ticks a sample
CLK_CNT                     in      32 MHz counting clock, an XSPICE digital node; gated
                                    inside to the latch window
RST_N                       in      asynchronous reset, low active; calibration starts
                                    on the third CLK_SEQ rising edge after release
RANGE_INIT2 to RANGE_INIT0  in      current index c of the first sample, values above 4
                                    taken as 4
RANGE3 to RANGE0            out     sub-range code s = 3c + g of the held sample, 0 to
                                    14
VALID                       out     VOUT and RANGE may be read, from M+4 r to M+8 r
STEP                        out     the last decision stepped the current, so its sample
                                    has no output
CAL_DONE                    out     start-up calibration done, thresholds set
==========================  ======  ====================================================

vinlog_analog
~~~~~~~~~~~~~

Each control line X_C from the controller drives a sky130_fd_sc_hd__buf_2 for
X and a sky130_fd_sc_hd__inv_2 for X_N, except GBUF_PRE, which has no
complement. The lines are given under Control lines.

==============================  ===  ====================================================
Port                            Dir  Description
==============================  ===  ====================================================
VDD to CAL_DONE                      as vinlog, without CLK_CNT
CLK_SEQ_C, RST_N_C              out  CLK_SEQ and RST_N through sky130_fd_sc_hd__buf_1, to
                                     the controller
RANGE_INIT2_C to RANGE_INIT0_C  out  RANGE_INIT2 to RANGE_INIT0 through
                                     sky130_fd_sc_hd__buf_1
DONE_C                          out  DONE of vinlog_resolve through
                                     sky130_fd_sc_hd__buf_1, to the controller
IDAC_EN4_C to IDAC_EN0_C        in   IDAC group enables from the controller
GBUF_PRE_C, GBUF_EN_C           in   gate-line buffer lines
LAT_EN_C to LAT_SN7_C           in   latch core lines, in the order LAT_EN, LAT_AZ,
                                     LAT_ST, LAT_SP, LAT_SC0, LAT_SC7, LAT_SN0, LAT_SN7
DET_EN_C, OTA_EN_C              in   detector and OTA enables
AMP_XV_C to AMP_CF0_C           in   amplifier lines, in the order AMP_XV, AMP_XO,
                                     AMP_SP, AMP_SN, AMP_CF2, AMP_CF1, AMP_CF0
RANGE3_C to CAL_DONE_C          in   controller outputs RANGE3 to RANGE0, VALID, STEP and
                                     CAL_DONE, to their pins through
                                     sky130_fd_sc_hd__buf_4
==============================  ===  ====================================================

vinlog_ctrl_x
~~~~~~~~~~~~~

The controller's XSPICE wrapper runs vinlog_ctrl_core in d_cosim, with
XSPICE primitives in place of the clock-gate cell. The deck that includes it
defines the d_cosim model vinlog_ctrl_cosim and must keep the transient's
largest step at 1 us or less.

==========================  ======  ====================================================
Port                        Dir     Description
==========================  ======  ====================================================
VDD                         supply  not connected inside; the bridges take their levels
                                    from the parameter vdd
VSS                         supply  reference of the input bridges
CLK_SEQ, RST_N              in      analog nodes, read by adc_bridge with its threshold
                                    at vdd/2, as are the other inputs
RANGE_INIT2 to RANGE_INIT0  in      current index of the first sample
DONE                        in      detector output
IDAC_EN4 to AMP_CF0         out     control lines, in the port order of vinlog_analog;
                                    analog nodes driven by dac_bridge from 0 to vdd with
                                    1 ns edges, vdd/2 while unknown, as are the other
                                    outputs
RANGE3 to CAL_DONE          out     RANGE3 to RANGE0, VALID, STEP and CAL_DONE; every
                                    output follows its clock edge by the delay of the
                                    deck's d_cosim model (100 ns in the benches)
CLK_CNT                     in      digital node; gated by XSPICE primitives that copy
                                    sky130_fd_sc_hd__dlclkp_1 before it reaches the
                                    controller
==========================  ======  ====================================================

vinlog_scamp
~~~~~~~~~~~~

=====================  ======  ====================================================
Port                   Dir     Description
=====================  ======  ====================================================
VDD, VSS               supply
IOTA                   in      100 nA OTA bias, zero while OTA_EN is low
VCM                    in      OTA non-inverting input and rest level of X and OUT,
                               0.54 to 0.66 V
SENSE_P, SENSE_N       in      sensor ends, sampled onto Cs
OUT                    out     amplifier output (VOUT), 0.4 to 1.2 V in the hold
OTA_EN, OTA_EN_N       in      OTA on
AMP_XV to AMP_CF_N[0]  in      as vinlog_sccap
=====================  ======  ====================================================

vinlog_bias
~~~~~~~~~~~

==================  ======  ===================================================
Port                Dir     Description
==================  ======  ===================================================
VDD, VSS            supply
IBIAS               inout   gate and drain of the reference unit; the bench
                            draws 100 nA out of the pin
VB                  out     unit gate line of the IDAC, VDD - 0.75 V at tt and
                            VDD - 0.60 to VDD - 0.92 V over the corners; on
                            IBIAS through a switch while GBUF_EN is low, driven
                            by the buffer while it is high
VCM                 out     diode-connected NMOS at 100 nA with 2 pF, 0.54 to
                            0.66 V over the corners
GBUF_PRE            in      gate-line buffer at full current
GBUF_EN, GBUF_EN_N  in      gate-line buffer drives VB
LAT_EN, LAT_EN_N    in      ILAT on
DET_EN, DET_EN_N    in      IDET on
OTA_EN, OTA_EN_N    in      IOTA on
ILAT                out     100 nA into the latch core's diode, pulled to VSS
                            while LAT_EN is low
IDET                out     100 nA into the detector's diode, pulled to VSS
                            while DET_EN is low
IOTA                out     100 nA into the OTA's diode, pulled to VSS while
                            OTA_EN is low
==================  ======  ===================================================

vinlog_idac_unit
~~~~~~~~~~~~~~~~

====  ======  ================================================
Port  Dir     Description
====  ======  ================================================
VB    in      gate line, shared by the mirror device and its
              cascode
VDD   supply
D     out     cascode drain, 100 nA at the gate voltage of the
              reference
====  ======  ================================================

vinlog_idac
~~~~~~~~~~~

==============  ======  ====================================================
Port            Dir     Description
==============  ======  ====================================================
VDD, VSS        supply
VB              in      unit gate line from vinlog_bias
EN0 to EN4      in      unused inside, because the switches need only the
                        complements
EN0_N to EN4_N  in      group k on while ENk_N is low, its middle node
                        clamped to VSS while high; groups of 1, 3, 12, 48
                        and 192 units for k = 0 to 4
OUT             out     excitation current onto SENSE_P, 0.1 to 25.6 uA; 0.2
                        to 1.1 V in operation
==============  ======  ====================================================

vinlog_latch_core
~~~~~~~~~~~~~~~~~

==================  ======  ====================================================
Port                Dir     Description
==================  ======  ====================================================
VDD, VSS            supply
ILAT                in      100 nA into the bias diode; the tail is 16 copies
SENSE_P             in      C_S bottom plates while LAT_SP is high
SENSE_N             in      C_S bottom plates during the transfer (LAT_SN0,
                            LAT_SN7)
VCAL                in      C_S bottom plates while calibration tracks (LAT_SC0,
                            LAT_SC7), 1.100 V
LAT_EN, LAT_EN_N    in      latch on; low holds the gates at VDD and OUTL and
                            OUTR at VSS
LAT_AZ, LAT_AZ_N    in      auto-zero switches closed
LAT_ST, LAT_ST_N    in      C_S top plates joined to OUTL
LAT_SP, LAT_SP_N    in      every C_S bottom plate on SENSE_P
LAT_SC0, LAT_SC0_N  in      unit 0 bottom plate on VCAL
LAT_SC7, LAT_SC7_N  in      units 1 to 7 bottom plates on VCAL
LAT_SN0, LAT_SN0_N  in      unit 0 bottom plate on SENSE_N
LAT_SN7, LAT_SN7_N  in      units 1 to 7 bottom plates on SENSE_N
OUTL, OUTR          out     latch nodes of about 27.5 pF each; the residue pulls
                            OUTL down, and the latch resolves with OUTR high
==================  ======  ====================================================

vinlog_resolve
~~~~~~~~~~~~~~

================  ======  ==================================================
Port              Dir     Description
================  ======  ==================================================
VDD, VSS          supply
IDET              in      100 nA into the bias diode
DET_EN, DET_EN_N  in      detector on; low holds the internal nodes in their
                          idle state and DONE low
INL, INR          in      latch nodes OUTL and OUTR
DONE              out     high once INR exceeds INL by about 100 mV while
                          DET_EN is high, through sky130_fd_sc_hd__buf_2
================  ======  ==================================================

vinlog_ota
~~~~~~~~~~

================  ======  ==================================================
Port              Dir     Description
================  ======  ==================================================
VDD, VSS          supply
IOTA              in      100 nA into the bias diode
OTA_EN, OTA_EN_N  in      OTA on; low turns every bias line off
INP               in      non-inverting input, VCM in vinlog_scamp
INN               in      inverting input, the summing node X
OUT               out     high impedance while OTA_EN is low; gain holds for
                          0.15 to 1.5 V at 1.62 V
================  ======  ==================================================

vinlog_sccap
~~~~~~~~~~~~

==========================  ======  ====================================================
Port                        Dir     Description
==========================  ======  ====================================================
VDD, VSS                    supply
SENSE_P, SENSE_N            in      Cs input plate while AMP_SP or AMP_SN is high
VCM                         in      level for X while AMP_XV is high, and for the middle
                                    of the T switch while it is open
X                           inout   summing node, Cs and Cf top plates, the OTA's
                                    inverting input
OUT                         inout   OTA output; Cf output plates while their AMP_CF bit
                                    is high
AMP_XV, AMP_XV_N            in      X on VCM
AMP_XO, AMP_XO_N            in      X on OUT through the T switch
AMP_SP, AMP_SP_N            in      Cs input plate on SENSE_P
AMP_SN, AMP_SN_N            in      Cs input plate on SENSE_N
AMP_CF[2:0], AMP_CF_N[2:0]  in      Cf group k (5, 2 and 3 units for k = 0, 1, 2) on OUT
                                    while high, on VSS while low
==========================  ======  ====================================================

vinlog_ctrl
~~~~~~~~~~~

vinlog_ctrl holds the clock-gate cell and vinlog_ctrl_core. The core has the
same ports, with the gated clock GCLK in place of CLK_CNT and one more output,
CNT_GATE, the enable of the clock gate.

===========================  ===  ====================================================
Port                         Dir  Description
===========================  ===  ====================================================
CLK_SEQ                      in   sequencing clock; every output changes on its edges
                                  except LAT_ST, LAT_SN0 and LAT_SN7, which rise on a
                                  gated CLK_CNT edge for the transfer
CLK_CNT                      in   counting clock, reaches only the clock gate
                                  (sky130_fd_sc_hd__dlclkp_1)
RST_N                        in   asynchronous reset, low active, released through two
                                  CLK_SEQ flip-flops
RANGE_INIT[2:0]              in   current index of the first sample, read at the edge
                                  that starts it
DONE                         in   detector output, asynchronous, sampled in the gated
                                  domain through two stages
IDAC_EN[4:0] to AMP_CF[2:0]  out  control lines, given in the next table
RANGE[3:0]                   out  sub-range code, updated as VALID rises
VALID                        out  VOUT and RANGE may be read
STEP                         out  high from a decision that steps the current to the
                                  next decision
CAL_DONE                     out  high from the end of start-up calibration until
                                  reset
===========================  ===  ====================================================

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
M+8 to M+16            background calibration, a 5 mV conversion of four
                       ticks, an idle tick and a 40 mV conversion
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
transfer. Every conversion also follows an idle tick, in which LAT_EN is low
and the latch is reset, so each starts from the same state. A latch that has
just resolved and stays enabled keeps a memory of its decision in its 27.5 pF
nodes and 20.3 pF coupling capacitors, which three ticks of auto-zero through
the starved tail do not clear. Below c = 4 the latch and Cs sample on
the same edge (L = A), so the OTA's turn-on at A-1 kicks the sensor node a
whole tick before either samples and never falls in the latch's regeneration
tick. GBUF_EN and GBUF_PRE fall at max(A+1, L+2) r, after the latch has
regenerated.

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
5 mV and four 40 mV conversions, alternating, each followed by an idle tick and
averaged with two fractional bits, set the four thresholds. CAL_DONE rises 40
ticks later and the first sample period starts at once (0.66 sample periods
after reset release).
RANGE_INIT is held from the edge that starts the first sample. Each later
period adds one conversion of each residue to running averages
(acc + count - acc/4, rounded), so the thresholds follow the latch's time
constant. Thresholds are held in 9.2 fixed point with the fractions 216, 538,
709 and 994 out of 1024; a count above a threshold reads as the smaller
residue.

Only the clock-gate cell (sky130_fd_sc_hd__dlclkp_1) sits on the free-running
CLK_CNT. Its enable opens at L+1 r; the transfer register and the 9-bit
counter start on the second gated edge, so LAT_AZ has fallen first, and a count
ends two gated edges after DONE.

Error and noise model
---------------------

The model in model/ carries the full resistance sweep, which no transistor run
can reach at a probability of 1e-4. For each die at each corner the model bench
runs three block decks through the netlist under test at the row's supply. The
bias cell, the latch core and the detector come first in each deck, in this
order, so that they take the same mismatch draws in every deck (checked on the
devices' threshold shifts at one seed).

=================  ==========================================================
Deck               What the model takes from it
=================  ==========================================================
decision.sp        resolve times of 5 mV calibrations after idle and after a
                   40 mV one, of a 40 mV calibration and of the drops at the
                   four thresholds; the threshold samples drive
                   GBUF_PRE, GBUF_EN, the OTA and the amplifier's switches as
                   a sample at c = 0 to 2 does, with the amplifier in place
idac.sp            each settled current against IBIAS, untrimmed
latch_noise.sp     v_g and v_o of the latch (Decided noise)
=================  ==========================================================

The count of a sample is n = b - k ln(V + V0), in CLK_CNT periods, with V the
drop. The three parameters are fitted by least squares on the four threshold
drops, so V0 holds the latch's offset and any bend of the law near the window.
The thresholds are computed as the controller does, from the sums of four
calibration counts at start-up and from the stationary state of its running
mean later, with its rounding. A count is floor(n + u + e). The counter's phase
u is the same for every conversion of a die, because the count starts on the
transfer's own CLK_CNT edge, so each die is taken at its worst phase (32 phases
over one period). The noise e is normal, with the decided noise v_n referred to
the drop through the attenuation, an estimate from .noise.

A decision is wrong when the sample stays at a current whose drop lies outside
0.2 to 1.1 V, steps up from a drop of 0.225 V or more, steps down from a drop
of 0.975 V or less, or marks valid an output that leaves 0.4 to 1.2 V with the
amplifier's 0.25% error either way. The model prints three figures of it:

================  ===========================================================
Figure            Definition
================  ===========================================================
p_wrong           worst probability per sample over the 15 log-spaced sensors
                  from 10 kOhm to 10 MOhm, at every current whose window holds
                  each, with the die's own currents
p_wrong_edges     worst probability per sample at the drops that those sensors
                  never visit: 0.195, 0.2, 0.225, 0.975, 1.1 and 1.1275 V at
                  each current, where a sensor of 10 kOhm to 10 MOhm lies there
noise_margin      factor by which v_n may grow before the worse of the two
                  reaches 1e-4, found to 0.3%
================  ===========================================================

The recovered resistance uses the die's untrimmed currents, the exact gains
(2, 10/7 and 1), the amplifier's gain error at either end of its 0.25% budget
and an ideal 10-bit ADC of 1.2 V full scale. A die without mismatch is held to
1% over the 15 sensors (model_resistance), as the transistors are at five
sensors (ranging_resistance).

model_agree runs the model's latch deck and the whole circuit at its own corner
and supply, and fits the law exactly as the model does. The controller
calibrates as in operation, with VCAL set so that three of its 40 mV-path
conversions and the first sample see 8.18, 14.1, 21.1 and 35.5 mV. The model
counts the start-up conversions by its deck's calibration counts and the others
by its law. The counter phase comes from the start-up 5 and 40 mV codes, and
every other code must fall among the codes that the law gives over that phase.
The law error is each conversion's resolve time against the law, with the
constant offset between the two decks' calibration times removed.
