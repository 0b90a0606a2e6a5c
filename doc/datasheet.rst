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

The part is read at 25 °C and at 110 °C, in either order. At each temperature
OUT is read once at the nominal codes (GAIN 128, OFFS 0) and once at OFFS
+32, which measures the offset unit of that part. ``python3 -m pectherm.trim
READINGS.json`` takes the four readings and returns both codes, with the
distance of the unrounded codes inside their ranges. The model behind it is

    V = G(g) · (V_0(T) + c·u),   G(g) = 1 + (g − 128)/1024,

with c the signed OFFS code and u the offset unit. The gain follows from the
difference of the two readings and the offset from both, for the rounded
gain. A missing, repeated or garbled reading stops the procedure with an
error.

4 Characteristics
=================

CHARACTERISTICS

5 Verification
==============

VERIFICATION
