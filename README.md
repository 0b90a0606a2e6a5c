# pectherm

pectherm is a current-output temperature sensor macro for a power-management
chip on IHP SG13G2. It runs from 3.0 to 3.6 V on sg13_hv MOS devices and
npn13G2 bipolars. Across an on-chip 50 kΩ rppd load its output follows
V_OUT = 0.500 V + 5.00 mV/°C × (T − 25 °C) from −40 to 125 °C, and it is
meant to stay within ±2 °C after a two-point trim at 25 and 110 °C.

A self-biased ΔVBE core makes a PTAT current I_P, and a VBE-to-current
converter makes a current I_V that bends with temperature. A current-mode
two-segment minimax linearizer builds two lines β_k·I_P − a_k·I_V, a current
comparator picks the segment where the lines cross, and a transmission-gate
multiplexer passes the chosen line to an output mirror. The output mirror has
a gain of 2, binary GAIN and OFFS trim legs, and drives the rppd load.

## 1 Block diagram

The channel has four blocks under the top cell `pectherm`.

```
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
```

## 2 Results

The figures below are from the whole `.ci/run` on a fresh clone of commit
a097d3a (`signoff run`, the worst value over the corners and samples that
each row names). The linearizer is drawn, and every channel row runs on its
extracted netlist (capacitance only, parallel fingers merged); the other
blocks are schematics. The model rows compare the Verilog-A model, fitted to
block simulations at each corner, with that channel. A row that is not met
stands in `signoff/pending` with its reason. The datasheet
(`doc/datasheet.rst`) gives every figure per corner.

| Row | Limit | Result | Source |
|---|---|---|---|
| function_slope | 4.85 to 5.15 mV/°C | 5.003 at tt | extracted linearizer, transfer bench |
| function_monotonic | ≥ 4.0 mV/°C | 4.906 worst | extracted linearizer, transfer bench |
| function_segments | exactly 1 | 1 at every corner | extracted linearizer, transfer bench |
| nonlinearity | ≤ 0.5 % of span | 0.156 % at tt | extracted linearizer, transfer bench |
| segment_step | ±1.0 % of span, 3σ | −0.454 to +0.420 % (30 samples at tt) | extracted linearizer, step bench |
| temperature_error | ≤ 2.0 °C | 0.373 °C worst of three corners | extracted linearizer, trim bench |
| temperature_error_mismatch | ≤ 2.0 °C | 0.805 °C worst of 10 samples | extracted linearizer, trim bench |
| supply_shift | ≤ 0.5 °C | 0.065 °C worst | extracted linearizer, trim bench |
| trim_step | ≤ 0.3 °C | 0.208 °C worst | extracted linearizer, trim bench |
| trim_range, trim_range_mismatch | ≥ 0 LSB | 123.7 LSB; 83.0 LSB worst of 10 samples | extracted linearizer, trim bench |
| enable_settling | ≤ 20 µs | 18.1 µs worst (fast_hot, −40 °C, GAIN 0, OFFS −127) | extracted linearizer, enable bench |
| supply_current | ≤ 150 µA | 89.3 µA at tt | extracted linearizer, supply bench |
| hbt_vce | ≤ 1.5 V | 0.815 V worst (slow_cold, 3.6 V) | extracted linearizer, stress bench |
| loop_stability | ≥ 45° | 64.2° worst of 9 points (fast_hot, −40 °C) | extracted linearizer, loop bench |
| core_startup | 0.9 to 1.1 | 1.012 to 1.041 in all 6 runs | extracted linearizer, start-up bench |
| model_agreement | ≤ 0.3 % of span | 0.042 % worst of three corners | model against extracted linearizer, model bench |
| model_breakpoint (own) | 40 to 50 °C | 43.6 to 46.2 °C | model, model bench |
| comparator_decision (own) | ≤ 20 µs | 11.3 µs | extracted linearizer, decision bench |
| hysteresis_hold (own) | ≤ 1 change | 1 | extracted linearizer, decision bench |
| linearizer segment_step (own) | ±1.0 % | 0.004 % worst corner | extracted linearizer, lines bench |
| linearizer area (own) | ≤ 20,000 µm² | 147,338 µm² | extracted layout, linearizer configuration |

The channel's configuration ended SIGNOFF PASS with every row met, and the
linearizer's SIGNOFF OPEN with its area pending. All three planted faults
(Q2, the comparator threshold leg, and the layout's β leg) were caught. The
enable row is judged at the trim codes that are slowest after EN (GAIN 0
and 255 with OFFS −127, shown by a run of all six sets of both GAIN ends
with OFFS −127, 0 and +127), and the trim reads the offset unit at each
trim temperature.

That run took 1,865 s on 8 cores with nothing beside it, over the 30-minute
budget. The start-up kicks made every power-up transient about 30 % slower,
and the run of 95421d9 with the six enable sets took 2,133 s. The commit
after a097d3a runs the decision bench's four power-ups side by side, because
signoff starts that bench last and its runs set the end of the spec group,
and starts its EN edge at 2 µs instead of 10 µs. Its run time is printed at
the end of `.ci/run`.

The fitting script reproduces the minimax fit of sin(x) on [0, π/2] in its
tests (continuous optimum at x = 0.9287, peak errors ±0.02422). The trim
procedure recovers known gains and offsets from synthetic readings in either
order, and codes near OFFS ±127 and 0 on parts whose offset unit drifts by
±400 ppm/K.

## 3 Set-up

Two commands do all the set-up on a fresh machine with the tools below. The
first runs the main job, the untrimmed transfer curve at the typical corner.
The second passes the tests: it runs pytest, draws the linearizer
(`make layout`), extracts it and merges the parallel fingers of its netlists
(`make extract`), and then runs `signoff run` on the channel's configuration
and on the linearizer's. Both need the drawn linearizer, because every
channel bench simulates its extracted netlist.

```
make transfer
make test
```

Both create a Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, pytest, matplotlib, from PyPI), and compile the behavioural
model `model/pectherm.va` with OpenVAF (`make model`). `.ci/run` installs
`make` and `rsync` from Debian when they are missing, then runs `make test`
and prints `signoff/pending`.

The project needs these tools on the machine: ngspice with the OSDI models of
the IHP SG13G2 PDK under `$PDK_ROOT`, OpenVAF for the model, Magic and
KLayout for the layout, and `signoff`, the sign-off command.
signoff judges every row of the specification from the testbenches in this
project. Its last line decides: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## 4 Repository

The table below lists where each part of the design lives.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the generated line parameters and the fit table |
| `model/` | the Verilog-A model, its SPICE wrapper and the configuration of the model records |
| `benches/` | plain ngspice testbenches |
| `pectherm/` | the fitting script, the trim procedure, the command testbenches, the model's Python twin, block simulations and records, the bench measurements, the plots and the finger merge of extracted netlists |
| `layout/` | the Magic script that draws the linearizer, and the script of its picture |
| `signoff/` | the sign-off configurations (channel and drawn linearizer), the copied limits and the pending list |
| `tests/` | pytest tests, their own inputs in `tests/cases/` and the planted faults |
| `doc/` | datasheet, design review table, design notes and plots |

Other useful targets are `make bench BENCH=step CORNER=slow_cold` for one
bench at one corner, `make fit` to rerun the fit table and regenerate
`cells/line_params.spice`, `make crossings` for the crossing runs (outside
CI, results in the datasheet), `make yield` and `make fine` for the records
on the model (outside CI, results in the datasheet), and `make plots` for
the datasheet plots from a finished `make test`.
