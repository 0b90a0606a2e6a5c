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
   * - Power-up transients of the whole channel stopped with "timestep too
       small" at 6 of 34 temperatures at tt and 23 at fast_hot, naming the
       npn13G2 Q1.
     - The comparator's gain stage and Schmitt trigger regenerated on nodes
       of 2 fF or less (``gain``, ``trigger``, ``upper``, ``lower``,
       ``sense``). The core had been static for microseconds when the runs
       failed, so the device that ngspice named was not the cause.
     - MIM capacitors of 75 to 100 fF filter those nodes. The transfer bench
       then runs all 34 temperatures at tt, slow_cold and fast_hot, and the
       decision still settles the output within 14.2 µs of EN at tt.
   * - Start-up bench stalled with three channels in one transient.
     - Each channel's edges forced small time steps on the other two while
       their comparators regenerated.
     - One case per transient (fast ramp, 1 ms ramp, EN pulses), selected by
       parameters of one channel.
   * - Cold power-ups stalled with the 200 ns step limit of the testbenches
       (trim sweeps at −40 and −25 °C, tt; the 1 ms ramp at −40 °C).
     - The step size, not the circuit. The same deck ran with a 100 ns or
       50 ns limit, and the fast ramp at ff and −40 °C needed 20 ns.
     - Power-up transients are limited to 50 ns, and the start-up and enable
       benches to 20 ns.
   * - Loop gain below unity at −40 and 27 °C.
     - ngspice found no operating point for the AC analysis, and its
       transient fallback returned the core's zero-current state.
     - The loop bench powers the channel up in a transient, writes its node
       voltages as nodesets, and starts the AC analysis by Newton from them.
       A run whose operating point needed a fallback is refused. Margins at
       tt are 65.8 to 70.2°.
   * - The channel has no DC operating point that ngspice finds from zero
       (open).
     - Gmin and source stepping fail, and the transient fallback with the
       supplies applied at once stalls at −40 °C. A DC temperature sweep from
       nodesets of a settled power-up runs by Newton except within about
       2 °C of the switch-over, where the comparator's gain makes Newton fail
       and the fallback lands on other solutions.
     - Open. The transfer, step, fit-table and trim benches still read every
       temperature from its own settled power-up, which keeps their figures
       but costs most of the run time.
   * - Untrimmed slope of 5.26 mV/°C at tt.
     - The line counts were the hand-sized ones, because the fit table could
       not be simulated while the channel stalled.
     - ``make fit`` on the channel at tt (realised peak error 1.43 mV) gives
       5.003 mV/°C.
   * - HBT self-heating gave NaN operating points.
     - The kit's thermal node of the npn13G2 model.
     - Every npn13G2 carries ``selft=0``. Each unit dissipates under 1 µW,
       under 10 mK of heating by estimate (not simulated).
