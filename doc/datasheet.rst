.. ===========================================================================
.. datasheet.rst   pectherm temperature sensor macro
.. ===========================================================================

==========================================
pectherm current-output temperature sensor
==========================================

1 Description
=============

pectherm is a temperature sensor macro for IHP SG13G2 that runs from 3.0 to
3.6 V. Its output current develops

    V_OUT = 0.500 V + 5.00 mV/°C × (T − 25 °C)

across an on-chip 50 kΩ rppd load, from 0.175 V at −40 °C to 1.000 V at
125 °C. A two-point trim at 25 and 110 °C sets the gain and offset codes.

A self-biased ΔVBE core of npn13G2 devices at a 1:8 density ratio makes
I_P = ΔVBE/R1, 4 µA at 27 °C. A PMOS-input five-transistor OTA forces the VBE
of a third bipolar across R2 and makes I_V = VBE/R2, 8 µA. Two cascoded line
mirrors form I_k = β_k·I_P − a_k·I_V, a current comparator selects the cold
line while I_V/I_P is above the breakpoint θ, and a transmission-gate
multiplexer passes the selected line to the output mirror. The unselected
line is drawn from a dump diode, so both lines stay biased. R1, R2 and R_L
are rppd of one width, so the output depends on resistor ratios alone. The
two lines are the two segments of a minimax fit of the output to a straight
line, and they cross near 45 °C.

The block diagram below shows the four blocks under the top cell.

::

            EN                                      GAIN[7:0]  OFFS[7:0]
            |                                           |          |
     +------v-------+ IP_CONV, IP_TAIL +-------------+  |          |
     |  ptat_core   |----------------->|vbe_converter|  |          |
     | Q1:Q2 = 8:64 |                  | 5T OTA, R2  |  |          |
     +--+---------+-+                  +--+-------+--+  |          |
  IP_LIN|         |IP_OFFS          IV_LIN|       |IV_OFFS          |
     +--v---------|-----------------------v--+    |     |          |
     | linearizer |                          |    |     |          |
     |  line_mirror: cold and hot lines      |    |     |          |
     |  current_comparator: I_V vs θ·I_P     |    |     |          |
     |  current_mux: line -> ISEL or dump    |    |     |          |
     +------------|-----------------+--------+    |     |          |
                  |                 |ISEL         |     |          |
                  |     +-----------v-------------v-----v----------v--+
                  +---->| output_mirror  gain 2, trim legs, R_L 50 k  |---> OUT
                        +---------------------------------------------+     5 pF

2 Pins
======

The pins of the top cell ``pectherm`` are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - EN
     - input
     - high enables the channel. Low turns every bias off and pulls OUT to
       VSS.
   * - GAIN[7:0]
     - input
     - gain trim, offset binary. 128 gives a gain of exactly 2, one step is
       1/1024 of the gain (0.098 %), range −12.5 % to +12.4 %.
   * - OFFS[7:0]
     - input
     - offset trim, sign (OFFS[7] high is negative) and magnitude. 0 adds no
       current, one step is 1.0 mV at OUT, range ±127 mV.
   * - OUT
     - output
     - sensor voltage across the internal 50 kΩ load, for a load of up to
       5 pF

EN and the code pins (GAIN[7:0], OFFS[7:0]) are static CMOS inputs driven
high to the macro's own VDD. A high level below VDD leaves the power-down
switches partly on and moves OUT, and EN at 3.0 V and at 3.3 V with VDD at
3.6 V was seen failing the specification's supply-shift row.

3 Operating conditions
======================

The macro is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min.
     - Typ.
     - Max.
   * - Supply VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Die temperature
     - −40 °C
     - 27 °C
     - 125 °C
   * - Load on OUT
     - —
     - 5 pF
     - 5 pF
   * - Trim temperatures
     - —
     - 25 and 110 °C
     - —

The signoff corners are tt (tt MOS, typical passives and HBT, 3.3 V,
27 °C), slow_cold (ss MOS with wcs passives and HBT, 3.0 V, −40 °C) and
fast_hot (ff MOS with bcs passives and HBT, 3.6 V, 125 °C). A bench sets
the die temperature itself wherever its row sweeps it, so every corner is
also run from −40 to 125 °C. The mismatch runs are made at tt with fixed
seeds.

4 Electrical characteristics
============================

The characteristics below are from simulations with the corner models of the
PDK, from the whole ``.ci/run`` on a fresh clone of commit a097d3a. The
linearizer is its extracted layout (capacitance only, parallel fingers
merged) and the other blocks are schematics, so every transistor figure is
extracted linearizer in an otherwise schematic channel. The model rows
compare the behavioural model of section 6 with that channel. Each entry is
the worst over the temperatures, supplies and cases that its row names at
that corner, and the last column is the worst of the mismatch run at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 18

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Mismatch, tt
   * - Supply current, 3.3 V, 27 °C
     - ≤ 150 µA
     - 89.3 µA
     - —
     - —
     - —
   * - Output within 1 % after EN rises, worst of −40, 40, 125 °C
     - ≤ 20 µs
     - 15.9 µs
     - 17.6 µs
     - 18.1 µs
     - —
   * - Output settled after EN at the segment change and above
     - ≤ 20 µs
     - 10.6 µs
     - 11.3 µs
     - 9.8 µs
     - —
   * - SEL changes after EN there
     - ≤ 1
     - 1
     - 1
     - 1
     - —
   * - Untrimmed slope
     - 4.85 to 5.15 mV/°C
     - 5.003 mV/°C
     - —
     - —
     - —
   * - Smallest local slope, untrimmed
     - ≥ 4.0 mV/°C
     - 4.920 mV/°C
     - 4.906 mV/°C
     - 4.928 mV/°C
     - —
   * - Segment changes in a rising sweep
     - exactly 1
     - 1
     - 1
     - 1
     - —
   * - Nonlinearity against the best-fit line
     - ≤ 0.5 % of span
     - 0.156 %
     - —
     - —
     - —
   * - Output step at the segment change, 3σ
     - ±1.0 % of span
     - —
     - —
     - —
     - −0.454 to +0.420 % (3σ band, 30 samples)
   * - Error before trim (printed, not bound)
     - —
     - 0.2980 °C
     - 1.1272 °C
     - 0.9540 °C
     - —
   * - Error after trim, −40 to 125 °C
     - ±2.0 °C
     - 0.353 °C
     - 0.373 °C
     - 0.358 °C
     - 0.805 °C (10 samples)
   * - Shift after trim, 3.0 to 3.6 V
     - ≤ 0.5 °C
     - 0.062 °C
     - 0.060 °C
     - 0.065 °C
     - —
   * - Largest step of one trim code
     - ≤ 0.3 °C
     - 0.206 °C
     - 0.204 °C
     - 0.208 °C
     - —
   * - Trim range left at the chosen codes
     - ≥ 0 LSB
     - 126.4 LSB
     - 123.7 LSB
     - 125.2 LSB
     - 83.0 LSB (10 samples)
   * - Converter loop phase margin, −40, 27, 125 °C
     - ≥ 45°
     - 65.9° to 70.3°
     - 67.6° to 71.6°
     - 64.2° to 69.0°
     - —
   * - ΔVBE / ((kT/q)·ln 8) after power-up and enable
     - 0.9 to 1.1
     - 1.012 to 1.041
     - 1.012 to 1.041
     - 1.012 to 1.041
     - —
   * - Largest npn13G2 VCE, 3.6 V
     - ≤ 1.5 V
     - 0.726 V
     - 0.815 V
     - 0.583 V
     - —
   * - Model against transistors
     - ≤ 0.3 % of span
     - 0.041 %
     - 0.042 %
     - 0.037 %
     - —
   * - Breakpoint of the model
     - 40 to 50 °C
     - 44.6 °C
     - 46.2 °C
     - 43.6 °C
     - —

The trim bench chose GAIN 127 and OFFS +1 at tt, GAIN 130 and OFFS +4 at
slow_cold, and GAIN 126 and OFFS −1 at fast_hot. One OFFS step is 1.00 mV
at OUT at tt, and one GAIN step is 1/1024 of the gain (range −12.5 % to
+12.4 %, by device count). The converter loop is closed at DC by a 0 V
source and measured by a series voltage and a shunt current injection at
it. Its operating point agrees with the settled power-up transient on every
node of the core, the converter and the output mirror to within 1 mV (the
largest deviation is printed beside the margin). The margins at every point
are given below.

* - Corner
     - Temperature
     - Margin
     - Unity gain
     - Loop gain at DC
     - Largest node deviation
     - ΔVBE ratio
   * - tt
     - −40 °C
     - 65.9°
     - 1034 kHz
     - 61.68 dB
     - 0.0000 mV
     - 1.0122
   * - tt
     - 27 °C
     - 67.7°
     - 851.8 kHz
     - 58.34 dB
     - 0.0000 mV
     - 1.0236
   * - tt
     - 125 °C
     - 70.3°
     - 599.5 kHz
     - 52.83 dB
     - 0.0000 mV
     - 1.0409
   * - slow_cold
     - −40 °C
     - 67.6°
     - 919.7 kHz
     - 62.24 dB
     - 0.0010 mV
     - 1.0123
   * - slow_cold
     - 27 °C
     - 69.1°
     - 760.1 kHz
     - 58.97 dB
     - 0.0000 mV
     - 1.0238
   * - slow_cold
     - 125 °C
     - 71.6°
     - 537.4 kHz
     - 53.7 dB
     - 0.0780 mV
     - 1.0410
   * - fast_hot
     - −40 °C
     - 64.2°
     - 1167 kHz
     - 61.04 dB
     - 0.0010 mV
     - 1.0121
   * - fast_hot
     - 27 °C
     - 66.1°
     - 959 kHz
     - 57.63 dB
     - 0.0000 mV
     - 1.0236
   * - fast_hot
     - 125 °C
     - 69.0°
     - 673.1 kHz
     - 51.82 dB
     - 0.0000 mV
     - 1.0408

The mismatch samples of this run are other parts than those of earlier
runs, because the start-up kicks added devices and the fixed seeds now fall
on them in another order. Their worst error after trim is 0.805 °C, against
0.592 °C for the samples of commit 2f9adcc.

The output settles slowest after EN at OFFS −127, where the output
mirror's input carries the least current (about 0.5 µA at −40 °C), so the
enable row is judged at GAIN 0 and 255 with OFFS −127. A run of all six sets
of both GAIN ends with OFFS −127, 0 and +127 (CI run of 95421d9, the same
cells) gave the times below, each the slower of the two GAIN ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - OFFS −127 (µs)
     - OFFS 0 (µs)
     - OFFS +127 (µs)
   * - tt
     - −40 °C
     - 15.9
     - 12.6
     - 12.0
   * - tt
     - 40 °C
     - 11.5
     - 10.7
     - 10.5
   * - tt
     - 125 °C
     - 11.6
     - 11.2
     - 10.8
   * - slow_cold
     - −40 °C
     - 17.6
     - 12.5
     - 13.2
   * - slow_cold
     - 40 °C
     - 12.1
     - 11.6
     - 11.5
   * - slow_cold
     - 125 °C
     - 12.8
     - 12.4
     - 12.0
   * - fast_hot
     - −40 °C
     - 18.1
     - 12.1
     - 10.9
   * - fast_hot
     - 40 °C
     - 10.7
     - 10.0
     - 9.6
   * - fast_hot
     - 125 °C
     - 10.5
     - 10.2
     - 9.8

Start-up kicks bring the fine references of the line mirror, the output
mirror's summing diode and ISEL up with the core's currents. The kick on the
u_V reference comes first, and the u_P reference is boosted only while its
diode carries less than half the current of the u_V diode, so the
comparator never sees the P side alone. Every kick is held off while EN is
low and releases once its diode carries current, and none adds current into
a signal node after that.

The plots below come from the run of the characteristics table. The first
shows the untrimmed output at the three corners and its deviation from each
corner's best-fit line, the second the error after the 25 and 110 °C trim
at each corner and on the ten mismatch samples, and the third the segment
step of the 30 samples.

.. image:: plots/transfer.png
   :width: 80%

.. image:: plots/trim_error.png
   :width: 80%

.. image:: plots/segment_step.png
   :width: 60%

The npn13G2 card states its validity for VBE from 0.65 to 0.96 V. The Q2
units run at 62.5 nA, where VBE reads about 0.70 V at −40 °C and 0.42 V at
125 °C, so the hot end of the core runs on the card's extrapolation. The
HBT self-heating model is off (``selft=0``) in every npn13G2.

5 Trim flow
===========

The part is read at 25 °C and at 110 °C, in either order, as listed in the
following table. The sinking (positive) and sourcing (negative) offset legs
have units of their own, so both units are read, and the trim uses the one
of the sign that the part needs.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Step
     - Reading
     - Use
   * - 1
     - OUT at 25 and 110 °C at the nominal codes (GAIN 128, OFFS 0)
     - gain, and the sign of the OFFS code
   * - 2
     - OUT at both temperatures at OFFS +32 and at OFFS −32
     - the offset unit of either sign on this part
   * - 3
     - ``python3 -m pectherm.trim READINGS.json``
     - GAIN and OFFS codes, with the distance of the unrounded codes inside
       their ranges
   * - 4
     - OUT at both temperatures at the chosen codes
     - read-back error; OFFS moves by one code when that reduces it

The model behind the procedure is

    V(T) = G(g) · (V_0(T) + c·u(T)),   G(g) = 1 + (g − 128)/1024,

with c the signed OFFS code and u(T) the offset unit of its sign, read at
each trim temperature. Both trim points on the target line give two
equations, whose ratio fixes c and either of which then fixes G. The gain
code is G rounded, and the OFFS code is the least-squares fit of both points
at that gain, rounded. A missing, repeated or garbled reading, a unit read at
one temperature only, a unit that is not positive, or no reading of the sign
that the part needs, stops the procedure with an error. A test flow that
reads one sign only in step 2 takes its code from
``pectherm.trim.reading_code`` and the readings of step 1.

The trim takes the unit as the line through its two readings, so a code c
leaves c·G·(u(T) − u_line(T)) elsewhere. The trim bench reads the unit of
either sign at −40, 25, 110 and 125 °C at every corner and prints that error
for OFFS ±127 (drift_positive_c, drift_negative_c) and for the chosen code
(drift_chosen_c). The I_P share of the unit is set so that the unit is
flat, and it varies by at most 0.54 % over −40 to 125 °C at any corner, as
the table below shows (mV at OUT, GAIN 128, read at OFFS ±32, from the run
of section 4).

* - Corner
     - Legs
     - −40 °C
     - 25 °C
     - 110 °C
     - 125 °C
     - Error at ±127 (°C)
   * - tt
     - sinking (+)
     - 1.0014
     - 1.0026
     - 1.0007
     - 1.0022
     - 0.0665
   * - tt
     - sourcing (−)
     - 1.0013
     - 1.0031
     - 1.0041
     - 1.0022
     - 0.0513
   * - slow_cold
     - sinking (+)
     - 1.0054
     - 1.0079
     - 1.0076
     - 1.0093
     - 0.0695
   * - slow_cold
     - sourcing (−)
     - 1.0054
     - 1.0083
     - 1.0108
     - 1.0093
     - 0.0505
   * - fast_hot
     - sinking (+)
     - 0.9988
     - 0.9994
     - 0.9965
     - 0.9981
     - 0.0698
   * - fast_hot
     - sourcing (−)
     - 0.9985
     - 0.9997
     - 0.9998
     - 0.9975
     - 0.0573

6 Behavioural model
===================

``model/pectherm.va`` is a Verilog-A model of the macro with the pins of the
top cell, compiled by OpenVAF (``make model``) and loaded by every signoff
simulation. It computes

    ΔVBE(T) = d0 + d1·t + d2·t²,   VBE(T) = v0 + v1·t + v2·t² + v3·t³,
    r(T) = 1 + c1·t + c2·t²,   t = T − 27 °C,

    I_P = ΔVBE / (R_P·r),   I_V = VBE / (R_V·r),
    I_cold = β_c·I_P − a_c·I_V + o_c,   I_hot = β_h·I_P − a_h·I_V + o_h,

and passes the cold line while x = I_V/I_P is above θ. The comparator is an
internal node s with positive feedback, s = tanh(10·(d + s)), where d is x − θ
scaled so that the state folds at x = θ ∓ h/2, so its hysteresis is h in x
and needs no events. The output is

    V_OUT = R_L·r · G·(1 + g·(GAIN − 128)) · (I_sel + OFFS·u0·(1 + u1·t)),

with the code bits read from the pins against VDD/2 and the load R_L·r from
OUT to VSS. ``pectherm.model`` holds the same equations in Python, and the
compiled model agrees with it to 0.01 µV over a 0.01 °C grid.

The parameters come from block simulations at each corner
(``pectherm.blocks``), run by the model bench before it compares. The
following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Block
     - Simulation
     - Parameters
   * - ptat_core and vbe_converter
     - outputs held at the channel's voltages, one power-up, DC sweep −40 to
       125 °C in 1 °C steps, replica rppd
     - d0 to d2, v0 to v3, c1, c2, R_P, R_V, R_L
   * - linearizer (extracted)
     - fed by the fitted I_P(T) and I_V(T), ISEL held, each comparator
       state swept in DC until it ends, the end found to 0.02 °C
     - β, a and o of each line on its own segment, θ and h from x at both
       switches
   * - output_mirror
     - ideal ISEL and offset currents, seven code pairs, −40 to 125 °C
     - G, g, u0, u1

The model bench then sweeps the compiled model in DC over −40 to 125 °C at
nominal codes beside the rising sweep of the transistor channel, and prints
the largest difference in percent of the channel's span. The table below
gives its figures from the run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Largest difference, % of span
     - 0.042
     - 0.042
     - 0.038
   * - Where it is largest, °C
     - 125
     - 125
     - 125
   * - Breakpoint, °C
     - 44.61
     - 46.23
     - 43.64
   * - Hysteresis, °C
     - 0.80
     - 0.84
     - 0.78
   * - Cold line slope at −7.5 °C, mV/°C
     - 4.9812
     - 4.9656
     - 4.9899
   * - Hot line slope at 85 °C, mV/°C
     - 4.9992
     - 4.9841
     - 5.0077
   * - θ
     - 1.81528
     - 1.81514
     - 1.81542
   * - h
     - 0.00783
     - 0.00814
     - 0.00768
   * - R_P, kΩ
     - 13.68
     - 15.04
     - 12.32
   * - R_V, kΩ
     - 82.79
     - 91.06
     - 74.52
   * - R_L at 27 °C, kΩ
     - 49.99
     - 54.98
     - 45.00
   * - G
     - 2.000020
     - 2.000020
     - 2.000030
   * - u0, nA
     - 10.022
     - 9.157
     - 11.099
   * - References fit at OUT, µV
     - 269
     - 341
     - 235
   * - Lines fit at OUT, µV
     - 0.4
     - 1.3
     - 0.5
   * - Output mirror fit at OUT, µV
     - 325
     - 324
     - 339

.. image:: plots/model.png
   :width: 80%

A comparator threshold leg one unit off (the planted fault
``comparator_threshold_leg``, 20 fine I_P units for 19) moves the model's
breakpoint from 44.6 to 35.2 °C at tt while every transfer row and the
model's agreement (0.041 %) still hold, so the breakpoint has a row of its
own, 40 to 50 °C.

Two records run on the model outside CI. ``make fine`` trims the model of
each corner at 25 and 110 °C with ``pectherm.trim``, reading OUT at OFFS 0,
+32 and −32 and then at the chosen codes, and sweeps the compiled model after
trim in 0.1 °C steps, rising and falling. ``make yield`` runs the block
simulations on 30 mismatch samples at tt and builds 2,000 parts, each of
which takes the references, the linearizer and the output mirror from three
samples drawn at random (the blocks hold different devices, so their
mismatch is independent). It trims each part on the Python model and reads
its error on a 1 °C grid in both directions. The results follow.

The first table gives ``make fine`` on commit 2f9adcc, model only. Both
records were made before the offset unit's mix and the trim procedure
changed (commit 95421d9) and were not run again after it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Codes chosen on the model (GAIN, OFFS)
     - 127, +1
     - 129, +4
     - 126, −2
   * - Codes chosen on the transistors (section 4)
     - 127, +1
     - 130, +4
     - 126, −1
   * - Error after trim, 0.1 °C grid, rising and falling
     - 0.380 °C
     - 0.355 °C
     - 0.211 °C
   * - Compiled model against the Python model
     - 0.005 µV
     - 0.002 µV
     - 0.005 µV

The second table gives ``make yield`` on commit 2f9adcc, model only, from
the block simulations of 30 mismatch samples at tt. Their breakpoints spread
from 36.9 to 54.0 °C, as the transistor step bench's switch-overs do (34.4
to 54.9 °C on its 30 samples).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Result
   * - Parts, trims refused
     - 2,000, none
   * - Parts within ±2.0 °C after trim
     - 100 %
   * - Parts within ±1.0 °C after trim
     - 100 %
   * - Median, 99th percentile and largest error
     - 0.371, 0.767 and 0.907 °C

The first two runs of ``make yield`` failed on 16 and then 6 of the 30
samples, in the block simulations, and the first draw of parts gave a yield
of 69 %. The design notes give each cause and fix.

7 Layout
========

The linearizer (line mirror, comparator and multiplexer) is drawn by
``layout/linearizer.tcl`` in Magic from the PDK's sg13_hv device generators,
one kit device per unit finger. The NMOS reference and both lines' β legs
form one common-centroid array with a dummy at each end of every column, the
PMOS reference and a legs another, and the comparator and multiplexer sit
beside them. The drawn block passes DRC (KLayout deck) and LVS in signoff's
linearizer configuration, and covers 147,338 µm² (extracted layout), against
a 20,000 µm² budget that it does not meet. The other blocks are not drawn.

.. image:: layout.png
   :width: 100%

The block is extracted for capacitance only, and ``make extract`` merges the
fingers that share all four nets into one device each, 119 devices in place of
1,253. Every channel bench simulates these netlists for the three drawn
cells. The extraction adds 698 and 866 fF to the cold and hot line nodes,
2.0 pF to FINE_P and 1.5 pF to IP_LIN, and 100 to 180 fF to the comparator's
decision nodes. Wire resistance is not extracted.


8 Crossing runs
===============

``make crossings`` powers the channel up at nominal codes at each crossing
of MOS, passive and HBT corners that no signoff corner holds, and reads it
after 50 µs. A case passes when the core runs (ΔVBE ratio 0.9 to 1.1), the
comparator is decided, V(ISEL) is at least 0.9 V, both line nodes stay
between 0.9 V and 0.5 V below the supply, and the untrimmed output is within
10 °C of the ideal line. The table below gives the run on commit 46a6a7f
(extracted linearizer, other blocks schematic). The cells and the layout
have not changed since. Every case passes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temp. (°C)
     - VDD (V)
     - ΔVBE ratio
     - V(ISEL) (V)
     - V(COLD), V(HOT) (V)
     - OUT (V)
   * - ss MOS, 125 °C
     - 125
     - 3.0
     - 1.041
     - 1.558
     - 1.520, 1.527
     - 1.0014
   * - ff MOS, bcs passives and HBT, 125 °C
     - 125
     - 3.0
     - 1.041
     - 1.645
     - 1.613, 1.619
     - 1.0045
   * - ff MOS, −40 °C
     - −40
     - 3.0
     - 1.012
     - 2.071
     - 2.068, 2.057
     - 0.1759
   * - ff MOS, wcs passives and HBT
     - −40
     - 3.3
     - 1.012
     - 2.386
     - 2.383, 2.373
     - 0.1727
   * - ff MOS, wcs passives and HBT
     - 125
     - 3.3
     - 1.041
     - 2.033
     - 2.008, 2.013
     - 0.9962
   * - ss MOS, bcs passives and HBT
     - −40
     - 3.3
     - 1.012
     - 2.242
     - 2.237, 2.225
     - 0.1778
   * - ss MOS, bcs passives and HBT
     - 125
     - 3.3
     - 1.041
     - 1.809
     - 1.773, 1.780
     - 1.0045


9 Verification
==============

``make test`` runs the pytest tests of the fitting script, the trim
procedure, the model's equations, the block fits, the channel state checks,
the finger merge, the plots and the bench measurements, draws and extracts
the linearizer, compiles the model, and then runs ``signoff run`` on
``signoff/pectherm.toml`` and on ``signoff/linearizer.toml``. The
linearizer's own bench feeds the extracted block with ideal currents and
holds the step of its selected line at the segment change to the
segment_step limit. Every row of the specification has its bench. Two
planted faults in the channel's configuration must fail their rows (Q2 with
56 instances fails function_slope, and the comparator threshold leg fails
model_breakpoint), and one in the linearizer's layout must fail LVS. The
rows that are not met or could not be measured stand in ``signoff/pending``
with their reasons: the drawn area of the linearizer, and its wire
resistance, which is not extracted.

pectherm has no clocked logic. The segment select is the comparator's
Schmitt trigger and inverters, as transistors, and the trim codes and EN are
static pins. The logic rows of the specification (self-checking bench, reset
test, OpenROAD flow and logic fault) therefore have nothing to judge.
