* pectherm converter loop testbench
* ============================================================================
* loop.sp   Loop gain of the VBE-to-current converter, broken at the OTA
* ============================================================================

.include cells/linearizer.spice
.include benches/drive.spice

Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k

* ----------------------------------------------------------------------------
* Channel with the converter loop opened between OTA and stage
* ----------------------------------------------------------------------------
* The inductor closes the loop at DC and opens it for AC, and the test signal
* enters through the capacitor. A second stage loads the OTA output as the
* real one does, and its outputs go to diode loads.
xcore  vdd 0 en ip_conv ip_tail ip_lin ip_offs ptat_core
xota   vdd 0 en ip_tail ip_conv vr2 ota_out converter_ota
Lbreak ota_out gate 1G
Cinj   gate inject 1G
Vinj   inject 0 dc 0 ac 1
xstage vdd 0 en ip_conv gate vr2 iv_lin iv_offs converter_stage
xlin   vdd 0 en ip_lin iv_lin isel sel linearizer
xout   vdd 0 en isel ip_offs iv_offs g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out output_mirror
Cload  out 0 5p

* replica load on the OTA output
xdummy vdd 0 en dummy_conv ota_out dummy_r2 dummy_lin dummy_offs converter_stage
Idummy vdd dummy_conv 4u
XPdl   dummy_lin  dummy_lin  vdd vdd sg13_hv_pmos w=4u l=2u m=2
XPdo   dummy_offs dummy_offs vdd vdd sg13_hv_pmos w=4u l=2u

.control
ac dec 40 1 1g
let ratio = v(ota_out) / v(gate)
let gain_db = db(ratio)
let phase_deg = 180 / pi * cph(ratio)
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg
.endc
.end
