.. ===========================================================================
.. design_notes.rst   Design failures with their causes and fixes
.. ===========================================================================

======================
pectherm design notes
======================

Each note records a failure met while the channel was designed, with its
cause and the fix that is now in the cells or benches. Figures are from
schematic simulations at the corner named, unless a note says extracted.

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
   * - Temperature sweeps are Newton steps and a DC sweep from settled
       power-ups, not one ``.dc temp`` from zero.
     - ngspice finds no operating point of the channel from zero. The
       sweeps follow a rising temperature, so the segment change is the
       comparator's rising trip.
   * - A decision bench and two rows of the project's own
       (comparator_decision, hysteresis_hold).
     - They show that the filtered comparator decides inside the enable
       time and that SEL holds, at the segment change and above it.
   * - The model's comparator threshold fault fails a row of the project's
       own, model_breakpoint (40 to 50 °C), not a row of the limits file.
     - With the threshold leg one unit off, the change moved to 35.2 °C at
       tt while function_slope, function_monotonic (4.913 mV/°C),
       function_segments, nonlinearity (0.198 %) and model_agreement
       (0.041 %) all held (``signoff sim`` of the transfer and model benches
       on a patched copy at tt).
   * - The trim reads OFFS at +32 and at −32 at both trim temperatures.
     - Both readings come from one power-up per temperature that steps the
       codes, which costs less than a separate power-up for the sign, and
       both offset units are then known to the read-back correction.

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
     - Matched devices are one device with ``w = count × unit width`` and
       ``ng = count`` in every block, or repeated instances in the output
       mirror's main legs. Over 24 seeds a 46-unit leg pair then differed by
       0.12 % (σ) against 0.52 % with ``m``. Only the output mirror's
       cascodes and its VCP sink keep ``m``, because their mismatch only
       moves a drain voltage.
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
   * - The channel has no DC operating point that ngspice finds from zero,
       and one power-up per temperature made CI take 32 to 58 minutes.
     - Gmin and source stepping fail, and the transient fallback with the
       supplies applied at once stalls at −40 °C.
     - Each sweep powers up once at each end. Newton steps walk the cold
       side up from the settled state, a DC sweep in 1 °C steps brings the
       hot side down, and any temperature that neither reaches is powered
       up. The transfer bench at tt takes 1.0 min instead of about 9.
   * - Newton from nodesets failed even at the temperature of the settled
       power-up, once the hysteresis leg was steered.
     - The dump node of the steered leg carried no current while the leg fed
       ``source_p``, so it floated in the DC solution.
     - ``dump_p`` is a replica of one comparator P leg that always carries
       a unit.
   * - A refused Newton step took 60 to 80 s.
     - ngspice ran its transient operating point after Newton failed.
     - Newton steps and DC sweeps run with ``optran 1 0 0 0 0 0``, so a
       refused step fails in about 2 s and is then powered up.
   * - ngspice ignored 141 of 361 nodesets ("nodeset on non-existent
       node").
     - Nodes that only the kit's compiled MOS models connect do not exist
       yet when the nodesets are read.
     - The DC sweeps and the loop bench give every such node a 1 PΩ resistor
       first. The cold-side Newton steps still use the plain nodesets,
       because with every node anchored they were refused at −35 °C.
   * - Newton steps down from the hot state were refused near 115 °C, even
       at 2.5 °C.
     - Not found. A DC sweep from the same state in 1 °C steps runs by
       Newton from 120 down to the end of the hot state.
     - The hot side of every sweep is a DC sweep.
   * - Idle offset legs switched to their rails by devices of the rail's
       own type (PMOS to VDD, NMOS to VSS) made every Newton step of the
       channel fail, with ngspice naming ``xout.e5``.
     - Not found.
     - Reverted to the source-follower switches, with which Newton steps
       converge.
   * - The 1 ms supply ramp at ff and −40 °C stalled at VDD of about 1.6 V
       with 50 and 100 ns step limits.
     - The step size; the same deck runs with 20 ns.
     - The slow ramp keeps 20 ns and now ends 55 µs after the ramp, and the
       EN-pulse case runs 160 µs instead of 500.
   * - OFFS +126 to +127 read 1.84 mV at tt and 3.89 mV at slow_cold,
       against 1.03 mV for the other OFFS[0] steps.
     - Settling, not a leg. Cut legs recharged their cascode gates from the
       160 nA bias lines and took over 12 µs at 125 °C.
     - Every offset leg conducts whatever the code, and the code only
       steers its drain. The step is 1.02 to 1.04 mV at every corner.
   * - GAIN 15 to 16 read 1.43 mV (0.29 °C).
     - The narrow low legs had their lengths matched at 27 °C and ran about
       7 % light at 125 °C.
     - A 6 µm unit widens them, and their lengths are matched at 125 °C.
       The step is 0.97 mV.
   * - V(ISEL) of 0.75 V at 12 µA at the ss, 125 °C, 3.0 V crossing.
     - The output mirror input had a W/L of 0.5.
     - A 6u/16u unit (input W/L 1.5) with every ratio kept, and the dump
       diode of the multiplexer follows it. The crossing gives 1.56 V on the
       channel.
   * - Output settled in 22.3 µs after EN at slow_cold and −40 °C (limit
       20 µs), with an 11 % overshoot (two causes).
     - The fine references had been cut to 2 main units into 32 fine units,
       and their current charges the gates of every fine leg at enable.
     - Back at 4 into 64, the output settles in 16.3 µs. A 3u/8u output
       mirror unit (same W/L, a third of the gate area on ISEL) gave
       15.1 µs but was dropped, because the GAIN carries then read 0.71 to
       2.0 mV against 0.97 mV (the short unit does not ratio with the
       longer legs).
   * - Power-up transients stalled at about 27 µs (decision time) in the
       start-up and stress benches, at tt and slow_cold.
     - The estimated wire loads of ``hyst``, SEL and SELB were removed with
       the other ideal capacitors for LVS, and those nodes regenerate with
       no charge.
     - MIM capacitors of 3 × 3 µm on ``hyst``, SEL and SELB, drawn with the
       comparator. The line nodes keep no capacitor, because the script's
       MIM placement in the multiplexer broke Metal5 spacing.
   * - Newton refused every step from the power-ups of the channel with
       the extracted linearizer, and the DC sweep from the hot side stopped
       after a few points (tt, extracted).
     - Slow inner nodes were not at their DC values when the 50 µs
       power-up ended. Wiring capacitance pulls the midpoints of the
       hysteresis stack down while the supply ramps, and the stack
       recharges them through weak-inversion devices for about 100 µs. The
       idle inner node of the Schmitt trigger (``upper`` in the cold state)
       still sat 1.1 V above its DC value after 3 ms.
     - Every power-up is checked by Newton at its own temperature, and a
       refused one is continued in 300 µs settling tails until Newton takes
       it (``pectherm.channel``). The loop bench continues its power-up the
       same way, and the linearizer's own bench powers up for 3 ms.
   * - The extracted linearizer made the channel's transients three to four
       times slower (a start-up run had not ended after 19 minutes of CPU,
       against 5 on the schematic).
     - Magic extracts every finger as its own device, 1,083 in the
       linearizer against about 100 in the schematic.
     - ``make extract`` merges fingers that share all four nets and their
       size into one device of ``ng`` fingers with the summed width and
       junctions (``pectherm.merge``), 99 devices. Every capacitor is kept,
       and signoff checks the merged netlists by LVS and against Magic's
       capacitance.
   * - Start-up and stress transients stalled near the comparator's
       decision (tt and slow_cold, schematic).
     - The schematic comparator carries no wiring capacitance since its
       estimated loads were removed for LVS.
     - The benches run on the extracted linearizer, whose wiring
       capacitance the regeneration charges. The stress run at tt, 3.6 V
       and the start-up runs at slow_cold complete (extracted).
   * - Output settled in 22.2 µs after EN at slow_cold and −40 °C on the
       extracted linearizer (limit 20 µs), against 16.3 µs on the schematic.
     - FINE_P slews about 0.9 V on the fine reference current at enable.
       The drawn block adds 1.4 pF of wiring on FINE_P, 1.5 pF on IP_LIN
       and 0.7 pF on FINE_PC, so the slew is about a quarter slower and
       starts later.
     - The u_P reference carries 8 main units into a diode of 128 fine
       units (u_P unchanged). The output settles in 19.3 µs (extracted);
       the drawn block grows to 127,500 µm² and the supply by about 1 µA.
   * - The linearizer's own bench showed 26 °C of hysteresis and a step of
       1.5 % when its input ratio was swept in a 1 ms transient.
     - The comparator's sense node integrates a small current imbalance,
       so a swept input switches late by several degrees, and the lines
       have parted by then.
     - The bench powers the block up at each end and sweeps in DC by
       Newton. It gives 1.0 °C of hysteresis, as sized.
   * - The selected line rang between two values at every other time point
       in that transient.
     - Trapezoidal integration, the default, in the linearizer's
       configuration.
     - Gear integration, as in the channel's configuration.
   * - Untrimmed slope of 5.26 mV/°C at tt.
     - The line counts were the hand-sized ones, because the fit table could
       not be simulated while the channel stalled.
     - ``make fit`` on the channel at tt (realised peak error 1.43 mV) gives
       5.003 mV/°C.
   * - HBT self-heating gave NaN operating points.
     - The kit's thermal node of the npn13G2 model.
     - Every npn13G2 carries ``selft=0``. Each unit dissipates under 1 µW,
       under 10 mK of heating by estimate (not simulated).
   * - Bare square vias failed Magic's overlap rules (M2.c1, V2.c1).
     - The rules need an end overlap.
     - Both metals are extended 0.05 µm along x.
   * - Metal2 notch between a drain pad and a gate pad on one bus of the
       diode-connected units.
     - The bus was narrower than its via pads.
     - Buses are as wide as their via pads.
   * - MIM.i, Via4 on the bottom plate under the MIM capacitor.
     - The plates were contacted under the capacitor.
     - Both plates are brought out beside the capacitor on Metal5 or
       TopMetal1.
   * - LU.a in tall PMOS columns.
     - Taps every 10 units can be more than 20 µm apart.
     - Taps are placed by height, at most 16 µm apart.
   * - Newton at new codes or a new supply, from the nodesets of a settled
       state at the same temperature, was refused in 7 of 9 trials (tt,
       OFFS ±32 at 25 °C, 3.0 V at −40 and 125 °C, nominal codes at −40
       and 125 °C).
     - The offset legs' steering nodes (``xout.source``,
       ``xselect.dump_source``) are held only by switches that are off,
       and Newton threw them to hundreds of volts.
     - A state is moved to new codes or supply by a 40 µs transient from its
       node voltages (``pectherm.channel.move``), then checked by Newton as
       a power-up is. The trim readings, the read-back and the sweeps at
       other supplies and at nominal codes use moves instead of power-ups,
       and the trim bench at tt runs in 4.2 min instead of 6.4.
   * - That transient stalled at its first point at 125 °C when the codes
       went from GAIN 127, OFFS 1 to GAIN 128, OFFS 0 (tt).
     - The code pins stepped at once while every node was held at its old
       voltage.
     - The supply and code pins ramp from their old levels over 1 µs. At
       −40 and 125 °C the Newton points of moved states equal those of
       power-ups to the 1 µV printed (tt, four trials).

   * - The step bench read one point of the hot line at tt, then fell back
       to a far start, when its coarse grid held a hot state at 45 °C, just
       above the change at 44.96 °C.
     - The hot line was swept down from the nearest hot state with nodes,
       however close to the change it lay.
     - The hot line starts only from states at least 1.5 °C above the
       change. The coarse grid runs from 0 to 90 °C, which holds the change
       of every corner.
   * - Newton was refused in the linearizer's own cold state from 40 to
       44 °C at fast_hot, even in 0.02 °C steps, and the model's block
       simulations needed 13 power-ups (169 s).
     - The Schmitt trigger's idle node (``upper``) is set only by leakage
       there, and Newton moves it between solutions while the comparator
       keeps its state.
     - Where Newton is refused, the block is moved 0.3 °C on in a 40 µs
       transient from its node voltages, which keeps the state (checked on
       SEL). The parameters are unchanged and the block simulations take
       85 s at fast_hot.
   * - The block sweep at fast_hot read a rising switch below the falling
       one.
     - A Newton failure inside a state was taken for its end.
     - An end is accepted only where the comparator's gain or sense node
       jumps by more than 0.2 V on the last step.
   * - An operating point of the Verilog-A model inside the hysteresis band
       landed on the unstable middle solution of the comparator node
       (s = −0.0025 at 45.0 °C).
     - Newton finds any root of the bistable node equation.
     - A ``$limit`` function keeps Newton on the state it came from until
       that state has vanished, and picks the side of the threshold where
       there is none yet. ngspice does not flag the transient's operating
       point as static, so the limit keys on ``$abstime`` = 0.
   * - ``make yield`` failed on 16 of 30 mismatch samples at tt (first
       run).
     - Near the end of the hot state Newton failed, and the 0.3 °C move
       that followed left the state, which the block sweep took for an
       error.
     - The end is then narrowed down to 0.02 °C by moves alone
       (``blocks.ends_by_moves``).
   * - ``make yield`` failed on 6 of 30 samples again (second run).
     - Newton stopped the references' DC sweep one or two steps above
       −40 °C.
     - The sweep goes on from a power-up one step past its last point. All
       30 samples then ran.
   * - The yield record gave 69 % of parts within ±2 °C, while every
       mismatch sample of the trim bench and of the model stayed within
       0.9 °C.
     - Parts were drawn from the mean and covariance of all parameters, so
       the nearly collinear line coefficients were mixed across samples.
     - A part takes each block's whole parameter set from one sample, and
       the blocks from independent samples.
   * - Channel runs under a configuration with capitals in its name lost
       their wrnodev files.
     - ngspice lowercases the paths in a control section, and the channel
       writes absolute paths.
     - Configuration names are lowercase (pectherm, linearizer, records).

3 Crossing runs
===============

``make crossings`` powers the channel up at each crossing of MOS, passive
and HBT corners that no signoff corner holds. Every case passes, and the
results stand in the pectherm datasheet, section 8 (Crossing runs).

4 Linearizer area
=================

The gain-stage load was shrunk from 16 to 4 fine units. The fine references
were shrunk to 2 main units into 32 fine units as well, but that made the
output settle in 21 µs at slow_cold and −40 °C. They carry 4 into 64 for
u_V and 8 into 128 for u_P, because the extracted block settled too slowly
with 4 into 64 on both. The linearizer's gates sum to 17,735 µm², counted
on its merged extracted netlists without the dummies. The drawn block
(``make layout``, signoff's linearizer configuration) covers 127,500 µm²,
about 7.2 times its gate area, against the 20,000 µm² budget. Most of the
rest is the pitch of the unit fingers, the Metal2 buses beside every column
and the Metal3 channels between arrays. The area row stands in
``signoff/pending`` with its three layout attempts, which were made with
smaller fine references (102,777 µm² at best).

The extraction added the wiring capacitance below to the line and comparator
nodes (extracted, capacitance only, total including coupling, summed over the
three cells), read on the 127,500 µm² drawing.

.. list-table::
   :header-rows: 1

   * - Node
     - Total (fF)
     - To VDD and VSS (fF)
   * - IP_LIN
     - 1,496
     - 1,053
   * - COLD, HOT
     - 698, 866
     - 127, 158
   * - FINE_P, FINE_PC
     - 1,967, 818
     - 1,382, 405
   * - FINE_V, FINE_VC
     - 945, 595
     - 597, 222
   * - sense, gain, trigger
     - 169, 175, 110
     - 53, 9, 18
   * - hyst, SEL
     - 97, 133
     - 11, 11
