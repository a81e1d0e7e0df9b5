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
                            switches a group
vinlog_latch_core   xschem  C_S of 8 units with bottom-plate switches,
                            attenuating capacitors, starved cross-coupled
                            latch with auto-zero
vinlog_resolve      xschem  starved first stage, inverter chains and XOR that
                            raise DONE once the latch has resolved
vinlog_ota          xschem  folded-cascode OTA, PMOS input pair at VCM
vinlog_sccap        xschem  Cs of 10 units of 50 fF, Cf of 5, 2 and 3 units,
                            amplifier switches
vinlog_scamp        SPICE   vinlog_ota with vinlog_sccap
vinlog_analog       SPICE   every analog block and the control-line cells
vinlog              SPICE   vinlog_analog with the controller (d_cosim)
vinlog_ctrl         SV      sequencer, clock gate, counter, calibration,
                            decision, current stepping, outputs
==================  ======  =================================================

Block ports
~~~~~~~~~~~

Port order in each table is the subcircuit's port order. Bias currents are
sourced from VDD into a diode-connected NMOS inside the block that uses them,
and are zero while their enable is low.

vinlog_bias

=================  =====  ===================================================
Port               Dir    Description
=================  =====  ===================================================
VDD, VSS           sup
IBIAS              io     100 nA drawn out of the pin by the bench
VB                 out    unit gate line, about VDD - 0.75 V
VCM                out    0.6 V for the OTA and the summing node
GBUF_PRE           in     gate-line buffer at full current
GBUF_EN, GBUF_EN_N in     gate-line buffer drives VB
LAT_EN, LAT_EN_N   in     latch bias on
DET_EN, DET_EN_N   in     detector bias on
OTA_EN, OTA_EN_N   in     OTA bias on
ILAT               out    100 nA into the latch core
IDET               out    100 nA into the resolve detector
IOTA               out    200 nA into the OTA
=================  =====  ===================================================

vinlog_idac: VDD, VSS, VB1, VB2, EN[4:0], EN_N[4:0], OUT. Group k carries
1, 3, 12, 48 and 192 units for k = 0 to 4.

vinlog_latch_core: VDD, VSS, ILAT, SENSE_P, SENSE_N, VCAL, the control lines
of the latch (below) with their complements, OUTL, OUTR.

vinlog_resolve: VDD, VSS, IDET, DET_EN, DET_EN_N, INL, INR, DONE.

vinlog_ota: VDD, VSS, IOTA, OTA_EN, OTA_EN_N, INP, INN, OUT.

vinlog_sccap: VDD, VSS, SENSE_P, SENSE_N, VCM, X, OUT, the amplifier
control lines (below) with their complements.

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
AMP_CF[2:0]     Cf groups of 5, 2 and 3 units on OUT; low puts their
                output plates on VSS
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
                       LAT_ST, LAT_SP, AMP_SP, AMP_XV (AMP_XO if A = 1)
L r                    LAT_ST low: C_S top plates sampled
L f                    LAT_SP low: C_S released
L+1 r                  LAT_AZ low, DET_EN, counter window opens
second gated CLK_CNT   transfer: LAT_ST, LAT_SN0, LAT_SN7 high; the count
edge after L+1 r       starts on this edge and stops when DONE is seen
L+2 r                  window closed, LAT_EN, DET_EN, LAT_ST, LAT_SN* low;
                       thresholds compared, gain and next current chosen
A-1 r                  OTA_EN, AMP_XV low, AMP_XO high
A r                    AMP_XO low: Cs top plate sampled
A f                    AMP_SP low, IDAC_EN, GBUF_EN and GBUF_PRE low
M r                    M = max(A, L+2) + 1: amplify, AMP_SN and AMP_CF for
                       gain g, unless the current steps
M+4 r                  hold, VALID high, RANGE updated
M+8 r                  VALID, OTA_EN, AMP_SN, AMP_CF low
M+8 to M+13            background calibration, a 5 mV and a 40 mV
                       conversion of three ticks each
=====================  =====================================================

==  ====  ====  ===
c   L     A     M
==  ====  ====  ===
0   1     1     4
1   1     1     4
2   1     2     4
3   4     6     7
4   14    23    24
==  ====  ====  ===

When the current steps, the amplify and hold ticks are skipped: OTA_EN stays
low, VALID stays low and STEP is high until the next decision.

A calibration conversion takes three ticks from t0: LAT_EN, LAT_AZ and LAT_ST
at t0 r with the bottom plates on VCAL (all eight units for 40 mV; unit 0 on
VCAL and units 1 to 7 on SENSE_N for 5 mV), LAT_ST low at t0+1 r, the VCAL
switches low at t0+1 f, and the transfer and count as above from t0+2 r. The
IDAC is off, so SENSE_P equals SENSE_N.

Calibration follows reset release: four 5 mV and four 40 mV conversions,
averaged with two fractional bits, set the four thresholds, CAL_DONE rises and
the first sample period starts at once. Each later period adds one conversion
of each residue to running averages.
