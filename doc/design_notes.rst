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
       Any operating point is used only where the core, converter and
       output mirror lie within 1 mV of the transient. Margins at tt are
       65.8 to 70.2°.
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

   * - The enable bench ran at GAIN 128 and OFFS 0 only. At slow_cold and
       −40 °C the output settled in 21.3 to 21.5 µs at OFFS +127 and did
       not settle inside 27 µs at OFFS −127 (enable bench at the six trim
       ends, extracted linearizer).
     - At OFFS 0 every sinking leg is steered away, so the slow bias line
       of the sinking legs (NS1, recharged from 160 nA) never showed. At
       OFFS −127 the output mirror's input carries only about 0.4 µA, and
       that current alone brings ISEL (about 3,500 µm² of gate) down from
       VDD.
     - The bench powers up once for each of GAIN 0 and 255 with OFFS −127,
       0 and +127 and prints each set. The copy into NS1 is 64 units, and a
       kick pulls ISEL and VCP down until a copy of the input diode
       carries about 0.12 µA. OFFS +127 then settles in 18.1 to 18.2 µs and
       OFFS −127 in 23.9 to 24.6 µs (still over the limit).
   * - The remaining time at slow_cold and −40 °C is FINE_P, which waits
       about 5 µs for IP_LIN and CASC_N and then slews on 8 U_P into some
       200 fine fingers until about 16 µs after EN.
     - The small output at OFFS −127 follows the fine P legs' share of the
       line current to 1 % of itself.
     - A kick on FINE_P and FINE_PC that holds while the diode stack
       carries less than about I_V/16 brought FINE_P within 10 mV 7 µs
       after EN and OFFS −127 to 14.7 µs (schematic linearizer). The
       comparator then saw the P side before FINE_V and chose the hot line
       at −40 °C until 17 µs after EN, so the kick was not kept. The
       rows below bring FINE_V up first and arm the u_P boost from it.
   * - With a kick on each fine reference, each released by its own
       diode's current, SEL went to the hot line 1 µs after EN at −40 °C
       and stayed there to the end of the 30 µs record (slow_cold,
       schematic linearizer).
     - The u_P kick's pull-up came from I_V and fired about 1 µs before
       the u_V kick, so the comparator saw the P side alone. At −40 °C the
       comparator then took 13 µs or more to return to the cold line.
     - The u_V kick pulls FINE_V and FINE_VC up from 4 U_P, which rises
       with the core. The u_P side is boosted only while its diode carries
       less than half the current of the u_V diode, compared by copies of
       both on one sense node that rests at VDD until FINE_V sinks it, so
       the P side can never lead.
   * - A kick that pulled FINE_P and FINE_PC towards VSS took FINE_PC to
       0.2 V (final 0.99 V) and the comparator's sense node to 3 V
       (slow_cold, −40 °C, schematic).
     - Its release came through a 2-finger copy of the diode (about
       20 nA) into a mirror with 256 µm² of gate, about 1 µs late, while
       the kick moved FINE_P by volts per microsecond.
     - A switched feed of about 16 U_P takes the kick's place. FINE_P then
       slews about three times faster than on the 8 U_P reference and
       cannot be pulled beyond the level that the feed sets.
   * - The boosted power-up stopped with a time step too small 9.1 µs
       after EN at OFFS +127 (slow_cold, −40 °C, schematic).
     - The boost settled at its threshold, where the switch, the sense
       node and the gate that drives the switch form a loop of high gain.
     - Half of the u_V sink on the sense node is switched by the boost, so
       the threshold halves at release. A PMOS latch on the sense node was
       tried first, but it fired on the EN edge at fast_hot, and with a
       weaker latch device the transients stalled at the switching point.
   * - On the extracted linearizer the u_P boost fired only 7 µs after EN
       and the u_V kick released at 10 µs, so OFFS −127 still took
       23.6 µs at slow_cold and −40 °C (run ``en2_sc_m40``).
     - The drawing couples 74 fF from the boost's switch node into its
       sense node, which rose by about 1 V at EN, and every node of the
       kick mirrors carried 100 to 250 fF of wiring against sense
       currents of 20 to 100 nA.
     - The sense node rests at VDD, so the switch node does not move at
       EN. The sense copies are short devices with about four times the
       current, and the mirrors are single compact devices. OFFS −127
       then settles in 20.5 µs (``en3_sc_m40``), with FINE_P and FINE_V
       settled 10 µs after EN.
   * - OFFS −127 still settled in 20.5 µs at slow_cold and −40 °C, with
       a tail of about 2.2 µs time constant (extracted linearizer).
     - The line current reached ISEL about 2 µs before the sourcing
       offset legs, whose gates VP1 and IV_OFFS settle 7 µs after EN.
       ISEL fell 0.36 V below its final value, and the output mirror's
       input recovers on the 0.5 µA that is left at OFFS −127.
     - A boost of about 2 µA into the summing diode runs until a 16-unit
       copy of VP1 carries two I_P offset units (18.5 µs, ``en4_sc_m40``).
       The ISEL kick's sense copy grew from 1u/16u to 6u/16u into a
       single mirror device, so the kick releases about 2 µs earlier
       (17.2 µs, ``en5_sc_m40``).
   * - Four times the current in the CASC_P bias (bias_ng and the CASC_P
       diode at the same densities) brought fast_hot at −40 °C from
       17.5 µs to 14.9 µs, but slow_cold at −40 °C from 17.2 µs to
       20.5 µs (runs ``en7_fh_m40``, ``en7_sc_m40``, extracted
       linearizer).
     - CASC_P settled four times faster, but the larger bias_ng swing at
       EN coupled into the u_P boost's sense node and started the boost
       2 µs later.
     - Not kept. CASC_P's recovery from its undershoot at enable (to
       0.55 V against 1.07 V at slow_cold) is the remaining tail at
       fast_hot and −40 °C.
   * - The loop bench's inductor and capacitor break gave no figure at
       slow_cold and 125 °C.
     - The fallback operating point treated the 1 GH inductor as open and
       left the OTA output 19 mV from the stage's gate, so the point was
       refused.
     - The loop is closed at DC by a 0 V source, which carries the series
       injection, and a shunt current source at the same node carries the
       second one (71.6° at 537 kHz there).
   * - Series injection alone gave 82.2° at tt and 27 °C, against 67.7°
       from the replica-loaded break.
     - The stage's gate is not a small load next to the OTA's output
       impedance at the break.
     - Both injections combined by Middlebrook's formula, which matches the
       replica-loaded break to 0.002° there.
   * - At slow_cold and 125 °C Newton, gmin stepping and source stepping
       all failed from the settled transient's nodes.
     - Newton stops on the starting value of the core's ``q2``, even from
       the DC solution's own nodesets.
     - Newton at 120 °C first, then at 125 °C from that solution. The point
       lies 0.078 mV from the transient.
   * - The output mirror's SOURCE node sat 48 to 1,063 mV above its DC value
       at the end of every power-up at OFFS 0, and still up to 0.9 V off
       after three 300 µs tails.
     - With no leg steered to it, it was held by a PMOS switch to VSS
       alone, which leaves it in weak inversion. SINK was held the same way
       by an NMOS to VDD.
     - Each idle side is tied to its rail by a switch of the other type.
       SOURCE then sits at 0 V and agrees with the transient to the printed
       digit.
   * - A code near OFFS ±127 would have left about 0.5 °C at −40 °C after
       trim.
     - The offset unit rose about 190 ppm/K, and the trim took the mean of
       its readings at 25 and 110 °C.
     - The trim uses the unit read at each trim temperature, and mix_p is
       cut from 20 to 17, which makes the unit flat. At tt the sinking
       unit reads 1.0013, 1.0026, 1.0007 and 1.0022 mV at −40, 25, 110 and
       125 °C, against 0.9876, 1.0024, 1.0186 and 1.0234 mV with mix_p 20.
   * - The whole ``.ci/run`` of 95421d9 took 2,133 s, over the 30-minute
       budget, and the run of a097d3a 1,865 s.
     - The six enable power-ups per point added about 900 s of runs, and
       with the start-up kicks the power-up transients of the start-up,
       step and decision benches ran about 30 % longer (run folders of the
       two CI runs against those of f2d923b).
     - The enable bench runs the two OFFS −127 sets, the slowest at every
       point of the six-set run, a trim bench sample reads only the error
       after trim and the end codes (173 s against about 390 s), and the
       decision bench, which signoff starts last, runs its four power-ups
       side by side.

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
(``make layout``, signoff's linearizer configuration) covered 127,500 µm²,
about 7.2 times its gate area, against the 20,000 µm² budget. The start-up
kicks of the fine references (section 5) bring it to 147,338 µm², because
each new device size is drawn in columns of its own. Most of the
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

5 Enable settling
=================

The core's currents reach the linearizer about 2 µs after EN. The u_V kick
then pulls FINE_V and FINE_VC up from 4 U_P until the u_V diode carries
I_P/16, about a quarter of its final current. The u_P boost adds about
16 U_P to the feed of the u_P reference from the moment FINE_V carries
current until the u_P diode carries half the current of the u_V diode.
The comparator, which rests on the cold line, therefore sees the u_V side
first at every corner, and SEL moves only when the P side wins on its own
currents. In the output mirror a boost of about 2 µA brings the summing
diode (VP1, IV_OFFS) up with the line current, and the ISEL kick pulls
ISEL and VCP down until the input diode carries about 0.16 µA. Every kick
is held off while EN is low, and none adds current into a signal node
once it has released.

The kick nodes settle at the levels below 30 µs after EN (probe decks of
the enable power-up at GAIN 0 and OFFS −127, runs ``x4_pm``, ``x8_pm`` and
``x11_pm``, extracted linearizer). Each kick device is left with a gate
drive of 54 mV or less.

.. list-table::
   :header-rows: 1

   * - Node
     - Kick device
     - Off at
     - slow_cold, −40 °C (V)
     - fast_hot, 125 °C (V)
   * - kick_v
     - PMOS from VDD
     - VDD
     - 2.984
     - 3.546
   * - kick_p
     - NMOS switch to the boost feed
     - VSS
     - 0.000
     - 0.000
   * - KICK
     - NMOS to VSS
     - VSS
     - 0.019
     - 0.004
   * - BOOST
     - NMOS switch to the boost feed
     - VSS
     - 0.000
     - 0.000

The levers were taken in the order below, and each time is the worst of
the six code sets at slow_cold and −40 °C on the extracted linearizer
(enable bench, run folders in ``build/signoff``).

.. list-table::
   :header-rows: 1
   :widths: 60 16 24

   * - Design
     - Worst (µs)
     - Run
   * - First round: copy of 64 units into NS1, ISEL kick
     - 24.63
     - ``en1_slow_cold``
   * - Kicks on both fine references, each released by its own diode
     - 23.59
     - ``en2_sc_m40``
   * - u_P boost armed by FINE_V, compact sense copies and mirrors
     - 20.47
     - ``en3_sc_m40``
   * - Summing diode boost in the output mirror
     - 18.47
     - ``en4_sc_m40``
   * - ISEL kick sense copy of 6u/16u into one mirror device
     - 17.24
     - ``en5_sc_m40``
   * - Four times the CASC_P bias current (not kept)
     - 20.47
     - ``en7_sc_m40``

The final design gives the times below, the worst code set at each point
(CI run of a097d3a, extracted linearizer, the OFFS −127 sets that the
bench runs). Every point meets the 20 µs limit, but the 15 µs that leaves
room for the wiring of the other blocks is not reached at −40 °C, where the
output mirror's input recovers from the line current's early arrival, and
CASC_P from its undershoot, with time constants of about 2 µs.

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C
     - 40 °C
     - 125 °C
   * - tt
     - 15.95 (GAIN 255, OFFS −127)
     - 11.53 (GAIN 0, OFFS −127)
     - 11.61 (GAIN 0, OFFS −127)
   * - slow_cold
     - 17.65 (GAIN 0, OFFS −127)
     - 12.14 (GAIN 0, OFFS −127)
     - 12.84 (GAIN 0, OFFS −127)
   * - fast_hot
     - 18.12 (GAIN 0, OFFS −127)
     - 10.73 (GAIN 0, OFFS −127)
     - 10.54 (GAIN 0, OFFS −127)