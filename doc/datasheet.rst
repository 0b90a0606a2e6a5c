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
are rppd of one width, so the output depends on resistor ratios alone.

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

All digital pins are static 3.3 V CMOS inputs.

3 Trim flow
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

    V = G(g) · (V_0(T) + c·u),   G(g) = 1 + (g − 128)/1024,

with c the signed OFFS code and u the offset unit of its sign. The gain
follows from the difference of the two nominal readings and the offset from
both, for the rounded gain. A missing, repeated or garbled reading, or no
reading of the sign that the part needs, stops the procedure with an error.
A test flow that reads one sign only in step 2 takes its code from
``pectherm.trim.reading_code`` and the readings of step 1.

4 Characteristics
=================

The characteristics below are from simulations with the corner models of the
PDK, from the whole ``.ci/run`` on a fresh clone of commit ba90fa7, with the
fitted line counts. The linearizer is its extracted layout (capacitance only,
parallel fingers merged) and the other blocks are schematics. Each result is
the worst over the corners and samples that its row names. The three corners
are tt (3.3 V, 27 °C), slow_cold (ss with wcs passives and HBT, 3.0 V,
−40 °C) and fast_hot (ff with bcs passives and HBT, 3.6 V, 125 °C). The
mismatch runs are made at tt with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Limit
     - Result
   * - Supply current, 3.3 V, 27 °C, tt
     - ≤ 150 µA
     - 86.1 µA
   * - Output within 1 % after EN rises
     - ≤ 20 µs
     - 19.3 µs worst (slow_cold, −40 °C)
   * - Output settled after EN at the segment change and above it
     - ≤ 20 µs
     - 13.2 µs, SEL changes at most once
   * - Untrimmed slope, tt
     - 4.85 to 5.15 mV/°C
     - 5.003 mV/°C
   * - Smallest local slope
     - ≥ 4.0 mV/°C
     - 4.906 mV/°C
   * - Nonlinearity against the best-fit line, tt
     - ≤ 0.5 % of span
     - 0.157 %
   * - Segment changes in a rising sweep
     - exactly 1
     - 1, every corner
   * - Output step at the segment change, 3σ
     - ±1.0 % of span
     - 0.460 % (30 samples)
   * - Error after trim, −40 to 125 °C
     - ±2.0 °C
     - 0.382 °C worst corner, 0.592 °C worst of 10 samples
   * - Shift after trim, 3.0 to 3.6 V
     - ≤ 0.5 °C
     - 0.068 °C
   * - Largest step of one trim code
     - ≤ 0.3 °C
     - 0.210 °C
   * - Trim range left at the chosen codes
     - ≥ 0 LSB
     - 125.3 LSB, 84.7 LSB worst of 10 samples
   * - Converter loop phase margin
     - ≥ 45°
     - 64.2° worst of 8 runs; not measured at slow_cold and 125 °C (pending)
   * - ΔVBE / ((kT/q)·ln 8) after power-up and enable
     - 0.9 to 1.1
     - 1.012 to 1.041
   * - Largest npn13G2 VCE, 3.6 V
     - ≤ 1.5 V
     - 0.815 V (slow_cold)
   * - GAIN step, range
     - —
     - 1/1024 of the gain, −12.5 % to +12.4 % (by device count)
   * - OFFS step, range
     - —
     - 1.0 mV, ±127 mV (offset unit measured at 1.01 mV at tt)

The npn13G2 card states its validity for VBE from 0.65 to 0.96 V. The Q2
units run at 62.5 nA, where VBE reads about 0.70 V at −40 °C and 0.42 V at
125 °C, so the hot end of the core runs on the card's extrapolation. The
HBT self-heating model is off (``selft=0``) in every npn13G2.

5 Layout
========

The linearizer (line mirror, comparator and multiplexer) is drawn by
``layout/linearizer.tcl`` in Magic from the PDK's sg13_hv device generators,
one kit device per unit finger. The NMOS reference and both lines' β legs
form one common-centroid array with a dummy at each end of every column, the
PMOS reference and a legs another, and the comparator and multiplexer sit
beside them. The drawn block passes DRC (KLayout deck) and LVS in signoff's
linearizer configuration, and covers 127,500 µm² (extracted layout), against
a 20,000 µm² budget that it does not meet. The other blocks are not drawn.

.. image:: layout.png
   :width: 100%

The block is extracted for capacitance only, and ``make extract`` merges the
fingers that share all four nets into one device each, 99 devices in place
of 1,229. Every channel bench simulates these netlists for the three drawn
cells. The extraction adds 698 and 866 fF to the cold and hot line nodes,
2.0 pF to FINE_P and 1.5 pF to IP_LIN, and 100 to 180 fF to the comparator's
decision nodes. Wire resistance is not extracted.

6 Verification
==============

``make test`` runs the pytest tests of the fitting script, the trim
procedure, the channel state checks, the finger merge and the bench
measurements, draws and extracts the linearizer, and then runs ``signoff
run`` on ``signoff/pectherm.toml`` and on ``signoff/linearizer.toml``. The
linearizer's own bench feeds the extracted block with ideal currents and
holds the step of its selected line at the segment change to the
segment_step limit. Every row of the specification has its
bench. The rows that are not met or could not be measured, and the parts not
built yet (the Verilog-A model and its planted fault), stand in
``signoff/pending`` with their reasons. The crossing runs (``make
crossings``) are made outside CI and recorded in the design notes.

pectherm has no clocked logic. The segment select is the comparator's
Schmitt trigger and inverters, as transistors, and the trim codes and EN are
static pins. The logic rows of the specification (self-checking bench, reset
test, OpenROAD flow and logic fault) therefore have nothing to judge.
