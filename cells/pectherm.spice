* ============================================================================
* pectherm.spice   Temperature sensor channel, top cell
* ============================================================================

.subckt pectherm VDD VSS EN GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OFFS7 OFFS6 OFFS5 OFFS4 OFFS3 OFFS2 OFFS1 OFFS0 OUT

* references
xcore VDD VSS EN ip_conv ip_tail ip_lin ip_offs ptat_core
xconv VDD VSS EN ip_conv ip_tail iv_lin iv_offs vbe_converter

* segment select and line currents
xlin  VDD VSS EN ip_lin iv_lin isel sel linearizer

* output and trim
xout  VDD VSS EN isel ip_offs iv_offs GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OFFS7 OFFS6 OFFS5 OFFS4 OFFS3 OFFS2 OFFS1 OFFS0 OUT output_mirror

* block-to-block wiring, estimated
cw_conv  ip_conv  VSS 20f
cw_tail  ip_tail  VSS 20f
cw_lin   ip_lin   VSS 40f
cw_offs  ip_offs  VSS 40f
cw_ivlin iv_lin   VSS 40f
cw_ivoff iv_offs  VSS 40f
cw_isel  isel     VSS 40f

.ends pectherm
