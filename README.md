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

The figures below come from the schematic (no layout is drawn yet) in the
`signoff run signoff/pectherm.toml` of the first-cut channel, unless a row
says otherwise. A row that signoff could not judge is listed in
`signoff/pending` with its reason. The channel's power-up transients still
stop with "timestep too small" at some temperatures, and signoff voids any
run in which that happens, so most transfer and trim figures are open. Where
the settled points of such a run are quoted, the row says so.

| Row | Limit | Result | Source |
|---|---|---|---|
| supply_current | ≤ 150 µA | 82.9 µA at tt, met | schematic, signoff run |
| enable_settling | ≤ 20 µs | 7.3 to 12.0 µs at every corner, −40, 40 and 125 °C, met | schematic, signoff run |
| hbt_vce | ≤ 1.5 V | 0.81 V worst at tt and slow_cold; fast_hot stalls | schematic, signoff run, open |
| loop_stability | ≥ 45° | 69 to 71° at 125 °C at every corner; not measured at −40 and 27 °C | schematic, signoff run, open |
| core_startup | 0.9 to 1.1 | 1.012 to 1.041 in the cases that settle; 4 of 6 cases stall | schematic, signoff run, open |
| function_slope | 4.85 to 5.15 mV/°C | 5.26 mV/°C from 28 of 34 settled points at tt, with provisional line counts | schematic, void transfer run, open |
| nonlinearity | ≤ 0.5 % | 0.16 % from the same 28 points | schematic, void transfer run, open |
| function_segments | 1 | one change at tt (between 50 and 65 °C) and at slow_cold in the settled points | schematic, void transfer runs, open |
| trim, step and model rows | | not measured yet | see `signoff/pending` |

The fitting script reproduces the minimax fit of sin(x) on [0, π/2] in its
tests (continuous optimum at x = 0.9287, peak errors ±0.02422). The trim
procedure recovers known gains and offsets from synthetic readings in either
order.

## 3 Set-up

Two commands do all the set-up on a fresh machine with the tools below. The
first runs the main job, the untrimmed transfer curve at the typical corner.
The second passes the tests: it runs pytest and then `signoff run` on the
whole configuration.

```
make transfer
make test
```

Both create a Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, pytest, matplotlib, from PyPI). `.ci/run` installs `make` and
`rsync` from Debian when they are missing, then runs `make test` and prints
`signoff/pending`.

The project needs these tools on the machine: ngspice with the OSDI models of
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
signoff judges every row of the specification from the testbenches in this
project. Its last line decides: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## 4 Repository

The table below lists where each part of the design lives.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the generated line parameters and the fit table |
| `benches/` | ngspice testbenches, one per signoff bench |
| `pectherm/` | the fitting script, the trim procedure and the bench measurements |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `tests/` | pytest tests, their own inputs in `tests/cases/` and the planted faults |
| `doc/` | datasheet, design review table, design notes and plots |

Other useful targets are `make bench BENCH=step CORNER=slow_cold` for one
bench at one corner, `make fit` to rerun the fit table and regenerate
`cells/line_params.spice`, and `make plots` for the datasheet plots.
