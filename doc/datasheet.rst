vinlog datasheet
================

vinlog is a resistance-to-digital front end for a microcontroller's sensor
port, built in SKY130 1.8 V devices. It measures a resistive gas or pressure
sensor of 10 kOhm to 10 MOhm at 1.2 kS/s. Every sample returns a sub-range code
on RANGE and a scaled voltage of 0.4 to 1.2 V on VOUT, which the
microcontroller's own ADC converts. The sensor is then

    R = VOUT / (G(g) I(c))

where c is the current index and g the gain index of the code s = 3c + g.

A cascoded PMOS current DAC drives the sensor with one of five currents. The
drop is sampled on 1 pF and attenuated into a residue at the metastable point
of an auto-zeroed latch, and the time the latch takes to resolve, counted at
32 MHz, is the logarithm of the residue. That count picks the gain in the same
sample and steps the current for the next one when the drop lies outside its
window. Thresholds are calibrated from 5 mV and 40 mV residues of the bench
reference VCAL at start-up and again in every sample period.

Pins
----

=================  =========  ===================  ==============================================
Pin                Direction  Range                Description
=================  =========  ===================  ==============================================
VDD, VSS           supply     1.62 to 1.98 V
IBIAS              analog     100 nA out of pin    bench bias current, reference of every current
VCAL               analog     1.100 V              calibration reference, present in operation
SENSE_P            analog     0 to 1.1 V           sensor high end, excitation current out
SENSE_N            analog     0 V                  sensor low end, Kelvin return
VOUT               analog     0.4 to 1.2 V         scaled drop, valid while VALID is high
CLK_SEQ            input      76.8 kHz             sequencing clock, 64 ticks a sample
CLK_CNT            input      32 MHz               counting clock, gated inside to the latch window
RST_N              input                           asynchronous reset, low after power-up for the wait in the operating conditions; calibration follows release
RANGE_INIT[2:0]    input      0 to 4               current index loaded at reset; above 4 reads 4
RANGE[3:0]         output     0 to 14              sub-range code s of the held sample
VALID              output                          VOUT and RANGE may be read
STEP               output                          the sample lay outside the window; the current steps
CAL_DONE           output                          thresholds are set
=================  =========  ===================  ==============================================

Operating conditions
--------------------

===========================  ==================================================
Supply                       1.62 to 1.98 V
Temperature                  -40 to 85 C
Sensor                       10 kOhm to 10 MOhm, up to 2 pF in parallel
VOUT load                    5 pF, and the ADC's 10 pF sampling capacitor
ADC acquisition              last 25 us of VALID
IBIAS, VCAL                  100 nA, 1.100 V, from the bench
RST_N low after power-up     at least 1 ms after VDD reaches 1.62 V, with IBIAS and VCAL present
===========================  ==================================================

The wait is set by the power-up runs of the whole circuit with the extracted
latch core (make powerup at commit b652489, doc/powerup.rst). From a 1 us supply
ramp at 0 V and with RST_N released 1 ms after it, the runs meet the ranging and
calibration rows at tt, slow and fast, and the bias has settled within 1 mV by
569 us after the ramp at the latest.

Sub-ranges
----------

=====  =========  ====================  =====  ======  ==================
c      Current    Sensor in window      g      Gain    Drop for 0.4-1.2 V
=====  =========  ====================  =====  ======  ==================
0      25.6 uA    7.8 k to 43 k         0      2.0     0.20 to 0.60 V
1      6.4 uA     31 k to 172 k         1      10/7    0.28 to 0.84 V
2      1.6 uA     125 k to 688 k        2      1.0     0.40 to 1.20 V
3      0.4 uA     500 k to 2.75 M
4      0.1 uA     2.0 M to 11 M
=====  =========  ====================  =====  ======  ==================

The window of a current is 0.2 to 1.1 V of drop. A sample whose drop lies below
0.213 V steps the current up, one above 1.035 V steps it down, and between
0.225 and 0.975 V the current is kept. The gain changes at 0.410 and 0.580 V.

Conversion sequence
-------------------

After RST_N is released, eight calibration conversions alternate between the
5 mV and the 40 mV residue over 40 ticks, each followed by an idle tick.
CAL_DONE then rises and sample periods of 64 ticks follow at once. A period at
current c runs as below, with the latch tick L, the amplifier's sampling tick A
and the amplify tick M of the table.

=========================  ========================================================
Ticks                      Phase
=========================  ========================================================
0                          IDAC on, latch in auto-zero, C_S and Cs track SENSE_P
L                          C_S samples and is released
L + 1                      residue transfer and count, on one CLK_CNT edge
L + 2                      gain and next current chosen
A - 1                      OTA on
A                          Cs samples, IDAC off
M to M + 3                 amplify with the chosen Cf
M + 4 to M + 7             hold, VALID high; a stepping sample holds no output
M + 8 to M + 16            background calibration, a 5 mV conversion, an idle tick and a 40 mV conversion
rest                       idle
=========================  ========================================================

=====  ===  ===  ===
c      L    A    M
=====  ===  ===  ===
0-2    2    2    5
3      6    6    9
4      14   23   24
=====  ===  ===  ===

RST_N released sooner than the power-up wait after a fast supply ramp lets
calibration run before the bias has settled, so CAL_DONE rises with wrong
thresholds and the first samples can be mis-ranged.

Electrical characteristics
--------------------------

.. include:: results.rst

The microcontroller recovers the sensor as R = VOUT / (G I) with the exact
gains 2, 10/7 and 1. Taking 1.43 for 10/7 reads the sensor 0.1% low.

The error and noise model runs the latch, the IDAC and the latch's noise as
transistor decks of each die at each corner at 1.62 V, then sweeps 15
log-spaced sensors from every current whose window holds them, and the edges of
every window. The noise that the latch decides on is the noise of its gates as
auto-zero opens, with the latch nodes' noise added for the regeneration. It is
an estimate from .noise, because ngspice has no periodic noise analysis. The
recovered resistance of the ranging row holds a die without mismatch, and so
does the model's row beside it. The model's figure over every die, with each
die's untrimmed currents, is the stretch row that follows them. Both take an
ideal 10-bit ADC of 1.2 V full scale, and the model the amplifier's gain error
at either end of its 0.25% budget. The source paper reports 0.21% for its
trimmed chip (Choi, Gu, Blaauw and Sylvester, "Wide Input Range 1.7 uW 1.2kS/s
Resistive Sensor Interface Circuit with 1 cycle/sample Logarithmic
Sub-Ranging", measurement results).

Curves
------

.. figure:: count_residue.png

   Counter code against residue: the extracted latch core with the controller,
   and the law that the model fits on its own latch deck at the same corner.

.. figure:: vout_range.png

   VOUT and sub-range code against the sensor, from the model of every die and
   from the whole-circuit ranging runs.

.. figure:: resistance_error.png

   Recovered resistance against the sensor, from the model with each die's
   untrimmed currents and from the whole-circuit ranging runs.

.. figure:: power.png

   Average power against the sensor at tt, each sensor from the current that
   keeps it, from the power bench's transistor runs with the logic's own
   activity (doc/power_sweep.csv).

.. figure:: vinlog_latch_core.png

   The drawn latch core, from the GDS that its Magic Tcl script writes
   (make layout-picture).
