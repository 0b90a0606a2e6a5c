.. ===========================================================================
.. design_review.rst   Findings against the pectherm plan
.. ===========================================================================

=======================
pectherm design review
=======================

1 Findings
==========

The plan was read against the requirements before any circuit existed, and
again later for the trim bench and the extracted rows. The table below keeps
each fault that was shown with a failing case. Severity is serious where the
fault alone breaks a binding row, and minor otherwise. The last column names
the test or signoff row that covers the fix in this project. A row marked
pending is not covered yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fit target ignored the load resistor's temperature coefficient
       (rppd, 170 ppm/K), leaving +2.0 °C at −40 °C after trim and about
       0.6 % of span nonlinearity.
     - serious
     - The fit works on the ratios x = I_V/I_P and
       y = V_target/(2·R_L·I_P), with R1, R2 and R_L rppd of one width, so
       the coefficient cancels.
     - ``tests/test_fit.py`` (a table with a 170 ppm/K coefficient gives the
       ratio-form result, and a frozen R_L does not); rows nonlinearity and
       temperature_error.
   * - R2
     - npn13G2 area mismatch is drawn per instance (10 % of IS), so one Q1
       against eight Q2 gave a 5 % PTAT error and trim ranges that clamped
       beyond 1.6σ.
     - serious
     - Q1, Q2 and Q3 are 8, 64 and 4 separate instances. GAIN has 8 bits
       (±12.8 %) and OFFS reaches ±127 mV.
     - Rows temperature_error_mismatch and trim_range_mismatch (10 samples
       at tt).
   * - R3
     - Mid-scale trim currents sat on the fitted line (+96 mV from OFFS,
       gain 2.128 from GAIN), so the untrimmed slope was 5.32 mV/°C.
     - serious
     - OFFS is sign and magnitude with 0 adding no current, at the mirror
       input. GAIN is offset binary with the fixed leg sized so that 128
       gives exactly 2.
     - Rows function_slope (tt) and trim_range (every corner).
   * - R4
     - Six current ratios on the signal path each moved with supply, and the
       converter's master device followed VDD, giving 4.4 mV (0.88 °C) of
       supply shift at 125 °C.
     - serious
     - Every mirror carrying I_P or I_V is cascoded, master device included,
       and each ratio is budgeted at 0.015 % over 3.0 to 3.6 V.
     - Row supply_shift at every corner, and the supply-step runs of each
       block made while it was designed.
   * - R5
     - A fixed ±10 °C window around the nominal switch-over missed it in
       about one mismatch run in ten, leaving segment_step unjudged.
     - serious
     - The step bench finds each sample's switch-over from SEL in a coarse
       sweep over the whole range, then measures across it in a fine sweep.
     - Row segment_step (30 samples); ``tests/test_measure.py`` for the step
       and switch-over measurement.
   * - R6
     - The error budget had no term for the segment step, of which about
       0.85 remains after a 25/110 °C trim.
     - minor
     - The budget carries the term, and the line legs are sized for a 3σ
       step of 0.48 % of span.
     - Row temperature_error_mismatch.
   * - R7
     - The bend estimate ignored the rise of the npn13G2 ideality factor with
       temperature, so the line slopes differ by about 5 %, not 2 %.
     - minor
     - The fit uses simulated currents, so it sees the real bend. The fine
       legs were sized for about 300 nA.
     - Row nonlinearity at tt; the fit reports its fitted and realised peak
       error.
   * - R8
     - The supply-current budget undercounted its branches.
     - minor
     - The budget is a branch table (79 µA against 150 µA).
     - Row supply_current.
   * - R9
     - The crossing list had no fast and hot run at low supply.
     - minor
     - ff with bcs passives at 125 °C and 3.0 V is on the crossing list.
     - Crossing runs, pending (``crossings`` in ``signoff/pending``).
   * - R10
     - The trim bench read only the nominal and chosen codes, so a wrong
       binary weight (GAIN[6] of 60 units instead of 64) passed trim_step
       and trim_range while the real step at 127 to 128 was 1.0 °C.
     - serious
     - The trim bench reads OUT at 125 °C on both sides of every binary
       carry of GAIN and OFFS and at the end codes, and takes trim_step and
       the available range from those readings.
     - Rows trim_step, trim_range and trim_range_mismatch;
       ``tests/test_trimbench.py`` for the carry codes and the measured
       margins.
   * - R11
     - Capacitance-only extraction leaves the extracted DC rows blind to
       wire resistance in the mirror arrays (100 Ω more in one β leg costs
       about 0.9 °C of segment step).
     - serious
     - Extract resistance on the source and supply nets of the mirror arrays
       and use that netlist for temperature_error and nonlinearity.
     - Not built (``linearizer_wire_resistance`` in ``signoff/pending``).
       The channel rows run on the extracted linearizer, for capacitance
       only. Magic's resistance extraction of the line mirror gave 10,027
       resistors, and its 936 fingers then no longer merge, which would
       make every channel run three to four times slower.
   * - R12
     - The comparator's gain stage and Schmitt trigger regenerated on nodes
       of 2 fF or less, and every power-up transient through the decision
       could stall (6 of 34 transfer temperatures at tt, 23 at fast_hot).
     - serious
     - MIM capacitors of 75 to 100 fF on ``sense``, ``gain``, ``trigger``,
       ``upper`` and ``lower``, as a deliberate filter.
     - Transfer bench at all 34 temperatures at every corner; rows
       enable_settling and comparator_decision (EN at the segment change and
       2, 5 and 10 °C above it, 13.2 µs worst, extracted, decision bench).
   * - R13
     - Figures and AC analyses came from ngspice's fallback operating point,
       which ran on a core that had not started.
     - serious
     - Figures are read from settled power-up transients. The loop bench
       powers up first and runs the AC analysis from nodesets of that state.
       It uses an operating point only where every node of the core,
       converter and output mirror lies within 1 mV of the transient, and
       prints that deviation and the core's ΔVBE ratio.
     - Row loop_stability at −40, 27 and 125 °C at every corner;
       ``tests/test_spice.py`` for the nodesets, ``tests/test_loopbench.py``
       for the comparison with the transient.
   * - R14
     - When SEL falls, the hysteresis node swings from about 1.0 V to
       ``source_p`` and can kick the comparison node enough for SEL to
       toggle between about 47 and 80 °C (estimate from the netlist).
     - serious
     - The idle leg is steered into ``dump_p``, a replica of one comparator
       P leg (unit and cascode) that always carries a unit, so ``hyst``
       stays at the potential of ``source_p``.
     - Row hysteresis_hold: SEL changes at most once after EN at the segment
       change and 2, 5 and 10 °C above it (decision bench, every corner).
   * - R15
     - The trim reads the OFFS unit on the +32 leg only, while every offset
       leg is an ``m`` copy with one single-unit draw, about 1.4 °C (1σ) of
       untrimmed offset at OFFS = −40.
     - serious
     - Every offset leg and reference is one device of N fingers, the trim
       reads the unit at ±32 of the sign that the part needs, and the trim
       bench reads OUT back at the chosen codes and may move OFFS by one.
     - Rows temperature_error_mismatch and trim_range_mismatch (10
       samples); ``tests/test_trim.py`` recovers unequal positive and
       negative units.
   * - R16
     - The linearizer's gates already sum to about 15,800 µm² against a
       20,000 µm² budget that must also hold dummies and wiring.
     - minor
     - The gain-stage load is 4 fine units (was 16). The fine references
       were cut to 2 main units into 32 and restored, because the output
       then settled in 21 µs at slow_cold, and the u_P reference now carries
       8 into 128 for the extracted block (R21). The drawn linearizer covers
       127,495 µm², mostly pitch and wiring.
     - Row area of the linearizer configuration, pending
       (``linearizer:spec:area``).
   * - R17
     - The hysteresis leg is 0.375 % of θ·I_P, not the 0.5 % stated, and its
       narrow width shifts its threshold.
     - minor
     - The leg is a series stack of ten fine units, u_P/10, which is
       1/(10·19) = 0.53 % of θ·I_P at the fitted count.
     - Row hysteresis_hold; the model's comparator bench will read the
       hysteresis when the model is built.
   * - R18
     - The first landing's CI took about 32 minutes, nearly all of it in
       50 µs power-ups repeated for every temperature, bisection step and
       trim reading.
     - serious
     - Each sweep powers the channel up once at each end of its range. The
       cold side is walked up by Newton from the settled state, the hot side
       comes from a DC sweep down in 1 °C steps, and only temperatures that
       neither reaches are powered up (``pectherm.channel``).
     - Transfer at tt in 1.0 min (2 power-ups, 32 Newton points, was 34
       power-ups), step in 1.4 min, trim in 6.7 min; the CI time printed
       by ``.ci/run``.
   * - R19
     - At the ss, 125 °C, 3.0 V crossing V(ISEL) fell to 0.75 V at 12 µA,
       because the output mirror input had a W/L of 0.5.
     - serious
     - The output mirror unit is 6u/16u (input W/L 1.5), with every ratio
       kept, and the dump diode of the multiplexer follows it.
     - ``make crossings`` (V(ISEL) 1.56 V at that crossing on the channel)
       and ``benches/output_mirror_window.sp`` (1.47 V at 12 µA).
   * - R20
     - With the extracted linearizer in the channel, Newton refused every
       step from a power-up, because the hysteresis stack's inner nodes
       were still recharging through weak-inversion devices at 50 µs.
     - serious
     - Every power-up is checked by Newton at its own temperature and
       continued in 300 µs settling tails until Newton takes it. Magic's
       per-finger devices are merged into devices of ``ng`` fingers
       (``make extract``), so the extracted channel runs about as fast as
       the schematic.
     - Every channel row, now judged on the extracted linearizer;
       ``tests/test_merge.py`` and ``tests/test_channel.py``.
   * - R21
     - The enable time at slow_cold and −40 °C grew from 16.3 to 22.2 µs
       with the drawn block's wiring on FINE_P, FINE_PC and IP_LIN.
     - serious
     - The u_P reference carries 8 main units into 128 fine units.
     - Row enable_settling (19.3 µs, extracted).
   * - R22
     - The drawn linearizer had no bench of its own, so its configuration
       judged no row by simulation.
     - minor
     - The linearizer's bench (``pectherm.linesbench``) feeds the block
       with ideal currents, sweeps it in DC from power-ups at both ends and
       holds its step at the segment change to the segment_step limit.
     - Row segment_step of the linearizer's configuration (extracted);
       ``tests/test_measure.py`` for the step and hysteresis readings.

   * - R23
     - A comparator threshold leg one unit off (20 fine I_P units for 19)
       moved the segment change from 44.6 to 35.2 °C at tt, while every
       transfer row (nonlinearity 0.198 %) and model_agreement (0.041 %)
       still held, so no row of the plan caught it.
     - serious
     - The model bench prints the breakpoint that the block simulations
       give, and an own row holds it between 40 and 50 °C.
     - Row model_breakpoint; fault ``comparator_threshold_leg``.
   * - R24
     - The model's OFFS unit is linear in temperature, while the unit
       current of the output mirror curves, which leaves about 0.33 mV at
       OFFS ±127 (block simulation at tt).
     - minor
     - None in the model. model_agreement is judged at nominal codes, and
       the trim bench reads the transistors at their own codes.
     - Printed as the output mirror's fit residual (fit_output_uv).
   * - R25
     - The line coefficients fitted to the block simulations are not the
       leg ratios (β of 2.748 for the cold line against 2.875 drawn),
       because I_P, I_V and a constant are nearly collinear over one
       segment.
     - minor
     - Each line of the model is fitted on, and used on, its own segment
       alone. The fit residual of the lines is 1.4 µV at OUT or less.
     - Row model_agreement at every corner; ``tests/test_blocks.py``.
   * - R26
     - The enable bench ran at GAIN 128 and OFFS 0 only, which no trimmed
       part holds. At slow_cold and −40 °C the same deck settled in 19.3 µs
       at OFFS 0, 20.8 µs at OFFS +40 and 21.4 µs at OFFS +127, because
       the sinking legs' gate line NS1 recharged from 160 nA and FINE_P
       slewed on 8 U_P into some 200 fine fingers.
     - serious
     - The enable bench powers up at GAIN 0 and 255 with OFFS −127, 0 and
       +127 and prints each set. The sinking legs' gate line takes a copy
       of 64 units, kicks bring FINE_V up first and then boost the u_P
       reference until its diode carries half the u_V diode's current, and
       the output mirror's summing diode and ISEL get kicks that release
       once current flows. The worst set is GAIN 0 with OFFS −127 at
       −40 °C, 18.1 µs at fast_hot (CI run of a097d3a).
     - Row enable_settling at −40, 40 and 125 °C at every corner, each run
       at GAIN 0 and 255 with OFFS −127, 0 and +127;
       ``tests/test_measure.py`` for the worst code set.
   * - R27
     - The loop bench broke the loop with a 1 GH inductor and a 1 GF
       capacitor and refused a fallback operating point, so slow_cold at
       125 °C was never measured. There the fallback treated the inductor
       as open and left the OTA output 19 mV from the stage's gate.
     - serious
     - The loop is closed at DC by a 0 V source, and the loop gain comes
       from a series voltage and a shunt current injection at it
       (Middlebrook's method), with no replica stage. An operating point is
       used only where every node of the core, converter and output mirror
       lies within 1 mV of the settled transient, and the bench prints that
       deviation and the core's ΔVBE ratio. Where Newton fails at the
       temperature, it starts from the solution 5 °C nearer 27 °C. The
       output mirror's idle steering node SOURCE, which had no current at
       OFFS 0 and drifted for milliseconds, is now tied to VSS by an NMOS
       switch, so it is compared too. All nine points give 64.2 to 71.6°,
       with 0.078 mV the largest deviation (CI run of a097d3a).
     - Row loop_stability at all nine points; ``tests/test_loopbench.py``
       for the double injection and the node comparison.
   * - R28
     - The offset unit rose about 190 ppm/K (1.0024 and 1.0186 mV at 25 and
       110 °C at tt), and the trim took its mean with the gain from the
       nominal readings alone, which leaves G·c·(u(T) − ū), about −0.5 °C at
       −40 °C for OFFS 127. No bench reached large codes.
     - serious
     - The trim solves V(T) = G(g)·(V_0(T) + c·u(T)) with the unit read at
       each trim temperature, so a unit that is linear in temperature
       leaves no error at any code. The I_P share of the unit (mix_p) is
       cut from 20 to 17 fine units, which cancels the VBE slope. The unit
       then varies by 0.54 % at most over −40 to 125 °C, and OFFS ±127
       would leave 0.070 °C at most from what is left of its drift (CI run
       of a097d3a).
     - ``tests/test_trim.py`` (parts with units of ±400 ppm/K at codes near
       ±127 and 0, read in both orders, and a flat-unit trim that misses);
       the trim bench's unit and drift figures at every corner.
   * - R29
     - EN high below VDD (3.0 or 3.3 V at VDD 3.6 V) leaves power-down
       switches partly on and fails supply_shift.
     - serious
     - Datasheet section 2 requires pins driven high to VDD.
     - No bench. The benches drive the pins at VDD.

2 Checked and sound
===================

The following points of the plan were worked through and held: the lines
cross where the comparator switches at every corner, current polarities agree
across every block boundary, headroom holds at slow_cold and 3.0 V, every
npn13G2 is diode-connected, the core start-up ratio sits near NF(T), a
metastable comparator near the breakpoint moves the output by less than
0.2 mV, leakage at 125 °C stays below 0.1 nA, and the linearizer needs about
6,000 µm² of gate against its 20,000 µm² budget.
