.. ===========================================================================
.. design_notes.rst   Design failures with their causes and fixes
.. ===========================================================================

======================
pectherm design notes
======================

Each note records a failure met while the first cut of the channel was
designed, with its cause and the fix that is now in the cells. Figures are
from schematic simulations at the corner named.

1 Changes to the plan
=====================

The plan's blocks and ports are kept. The changes below were made while the
cells were written.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Change
     - Reason
   * - The converter is split into ``converter_ota`` and ``converter_stage``
       under ``vbe_converter``.
     - The loop testbench breaks the loop at the OTA output, which needs the
       two halves as separate cells. ``vbe_converter`` only wires them.
   * - GAIN steps are 1/1024 of the gain, not 0.1 %.
     - The output mirror is built from one unit (4 in the input), so 128 is
       exactly a gain of 2 by device count. The range is −12.5 % to
       +12.4 %.
   * - The fit table holds I_P, I_V and R_L over temperature.
     - The currents are read where the linearizer receives them, so the
       export mirrors' ratios are inside the fit. The ratios x = I_V/I_P and
       y = V/(2·R_L·I_P) are the same as the plan's voltage form.

2 Failures
==========

Each failure below is given with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Leg mismatch about five times the planned value.
     - In ngspice the kit's mismatch formula never sees the ``m`` of an
       instance, so copies made with ``m`` share one draw the size of a
       single unit.
     - Matched legs of the linearizer are one device with
       ``w = count × unit width`` and ``ng = count``. Over 24 seeds a
       46-unit leg pair then differed by 0.12 % (σ) against 0.52 % with
       ``m``. The core, converter and output mirror still use ``m`` on
       devices whose matching is not budgeted.
   * - Core stuck off at slow_cold, −40 °C.
     - The start-up released when the NMOS gate rose, while the NMOS
       cascode bias, fed from the PMOS mirror, still had no current.
     - The kick senses the PMOS mirror current through a copy into an NMOS
       diode, and the pull-down is eight times that diode.
   * - ΔVBE ratio of 1.124 at slow_cold, −40 °C.
     - The first sense device was as weak as the pull-up, so the start node
       never fell fully and the kick kept feeding one branch.
     - The sense pull-down is made eight times stronger.
   * - IV_LIN/I_V moved by 0.027 % over 3.0 to 3.6 V.
     - The converter's NMOS sinks had about 125 MΩ of output resistance,
       with 0.29 V across the bottom devices.
     - Longer cascodes and a higher cascode bias leave about 0.55 V across
       the bottom devices (0.005 % at tt).
   * - Converter phase margin of about 32° at 3 MHz.
     - Too much transconductance in the OTA input pair and the NMOS units
       for the compensation.
     - A lower-gm input pair and NMOS units, with a 40 × 40 µm cap_cmim at
       the OTA output, give 64 to 71°.
   * - Converter took 3 µs after the core at slow_cold, 125 °C.
     - The stage cascode gates slewed from the far rails on 0.5 µA bias
       legs.
     - The cascode gates rest on the conducting side while off, with series
       switches so that no current flows with EN low.
   * - Output mirror gain step of 0.001 could not be built.
     - With V(ISEL) inside its window the input needs a W/L near 0.5, so a
       1/500 unit would be about 250 µm² each.
     - The input has 4 units, the fixed leg 7 and GAIN[7] one unit, so 128
       is still exactly a gain of 2 and a step is 1/1024.
   * - Low GAIN bits 13 % heavy.
     - Width-scaled legs at 0.5 µm shift their threshold against the 2 µm
       unit.
     - Legs down to GAIN[4] keep the unit width and scale the length, and
       the narrow legs are lengthened to match at 27 °C.
   * - Operating point failed at −40 °C in the linearizer.
     - A switched-off hysteresis leg left its drain floating.
     - The leg is steered to VSS instead of being cut.
   * - Newton failures in the whole channel when ISEL moves.
     - A cut gain leg left its source node on the long main device alone
       (about 2e-8 S), and charge terms pushed it to −16 V.
     - A park PMOS holds each cut leg's source at VDD.
   * - Power-up transient stalled at VDD of 0.86 to 0.92 V.
     - SEL and SELB sat mid-rail in subthreshold, so every multiplexer
       switch was half on between the high-impedance line nodes.
     - 20 fF of estimated wiring on each line node.
   * - The channel has no DC operating point that ngspice finds, and its
       power-up transients still stop with "timestep too small" at some
       temperatures (open).
     - Not found yet. Gmin and source stepping fail even for the core and
       converter alone, because the self-biased loop also has a zero-current
       state, and ngspice's transient fallback then stalls. ``rshunt`` of
       1 TΩ and EN raised after the supply reduced the stalls but did not
       remove them.
     - Open. The testbenches read each temperature from a settled power-up
       transient and stand in ``signoff/pending`` wherever a run stalls.
   * - HBT self-heating gave NaN operating points.
     - The kit's thermal node of the npn13G2 model.
     - Every npn13G2 carries ``selft=0``. Each unit dissipates under 1 µW,
       under 10 mK of heating by estimate (not simulated).
