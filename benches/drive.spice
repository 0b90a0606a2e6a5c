* ============================================================================
* drive.spice   Code pins of the testbenches
* ============================================================================

.param gain_code = 128
.param offs_code = 0

* GAIN[7:0], offset binary, through 1 kOhm pin drivers
Vg7 g7s 0 {vdd*(floor(gain_code/128) - 2*floor(gain_code/256))}
Vg6 g6s 0 {vdd*(floor(gain_code/64)  - 2*floor(gain_code/128))}
Vg5 g5s 0 {vdd*(floor(gain_code/32)  - 2*floor(gain_code/64))}
Vg4 g4s 0 {vdd*(floor(gain_code/16)  - 2*floor(gain_code/32))}
Vg3 g3s 0 {vdd*(floor(gain_code/8)   - 2*floor(gain_code/16))}
Vg2 g2s 0 {vdd*(floor(gain_code/4)   - 2*floor(gain_code/8))}
Vg1 g1s 0 {vdd*(floor(gain_code/2)   - 2*floor(gain_code/4))}
Vg0 g0s 0 {vdd*(floor(gain_code/1)   - 2*floor(gain_code/2))}
Rg7 g7s g7 1k
Rg6 g6s g6 1k
Rg5 g5s g5 1k
Rg4 g4s g4 1k
Rg3 g3s g3 1k
Rg2 g2s g2 1k
Rg1 g1s g1 1k
Rg0 g0s g0 1k

* OFFS[7:0], sign and magnitude
Vo7 o7s 0 {vdd*(floor(offs_code/128) - 2*floor(offs_code/256))}
Vo6 o6s 0 {vdd*(floor(offs_code/64)  - 2*floor(offs_code/128))}
Vo5 o5s 0 {vdd*(floor(offs_code/32)  - 2*floor(offs_code/64))}
Vo4 o4s 0 {vdd*(floor(offs_code/16)  - 2*floor(offs_code/32))}
Vo3 o3s 0 {vdd*(floor(offs_code/8)   - 2*floor(offs_code/16))}
Vo2 o2s 0 {vdd*(floor(offs_code/4)   - 2*floor(offs_code/8))}
Vo1 o1s 0 {vdd*(floor(offs_code/2)   - 2*floor(offs_code/4))}
Vo0 o0s 0 {vdd*(floor(offs_code/1)   - 2*floor(offs_code/2))}
Ro7 o7s o7 1k
Ro6 o6s o6 1k
Ro5 o5s o5 1k
Ro4 o4s o4 1k
Ro3 o3s o3 1k
Ro2 o2s o2 1k
Ro1 o1s o1 1k
Ro0 o0s o0 1k

