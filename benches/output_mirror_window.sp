* pectherm output mirror ISEL window, ss 125 C 3.0 V crossing
* ============================================================================
* output_mirror_window.sp   Output mirror V(ISEL) window at a crossing
* ============================================================================
* Run by hand beside the kit's .spiceinit, with PDK_ROOT and PDK set:
*   ngspice -b benches/output_mirror_window.sp
* The .lib lines select the crossing. The linearizer needs V(ISEL) of 0.9 V
* or more for its line nodes.

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ../cells/output_mirror.spice

.param supply = 3.0
.option temp=125 method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The line current is an ideal sink on ISEL. The offset references carry
* their 125 C values, I_P share 0.66 uA and I_V 0.78 uA.
Vdd   vdd     0 {supply}
Ven   en      0 {supply}
Iline isel    0 1.5u
Ipo   0 ip_offs 0.66u
Ivo   iv_offs 0 0.78u

* code pins, GAIN 128 and OFFS 0
.param g7=1 o7=0 o6=0 o5=0 o4=0 o3=0 o2=0 o1=0 o0=0
Vg7   g7 0 {supply*g7}
Vg6   g6 0 0
Vg5   g5 0 0
Vg4   g4 0 0
Vg3   g3 0 0
Vg2   g2 0 0
Vg1   g1 0 0
Vg0   g0 0 0
Vo7   o7 0 {supply*o7}
Vo6   o6 0 {supply*o6}
Vo5   o5 0 {supply*o5}
Vo4   o4 0 {supply*o4}
Vo3   o3 0 {supply*o3}
Vo2   o2 0 {supply*o2}
Vo1   o1 0 {supply*o1}
Vo0   o0 0 {supply*o0}

xdut vdd 0 en isel ip_offs iv_offs g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out output_mirror

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* The first point of each sweep needs gmin stepping, which ends in a plain
* Newton solution, and the later points follow by continuation. Point 18 is
* 6 uA, the reference of the gain change.
.control
set num_threads=1

* nominal codes
dc Iline 1.5u 12u 0.25u
let last = length(v(isel)) - 1
let mid = 18
let isel_min_v = minimum(v(isel))
let isel_max_v = maximum(v(isel))
let isel_12u_v = v(isel)[last]
let vcp_12u_v = v(xdut.vcp)[last]
let input_vsd_v = v(vdd)[last] - v(xdut.ai)[last]
let gain_change_ppm = (v(out)[last] / v(out)[mid] / 2 - 1) * 1e6
echo "isel_min_v = $&isel_min_v"
echo "isel_max_v = $&isel_max_v"
echo "isel_12u_v = $&isel_12u_v"
echo "vcp_12u_v = $&vcp_12u_v"
echo "input_vsd_v = $&input_vsd_v"
echo "gain_change_ppm = $&gain_change_ppm"

* OFFS +127 adds 1.27 uA to the input diode
alterparam o6=1
alterparam o5=1
alterparam o4=1
alterparam o3=1
alterparam o2=1
alterparam o1=1
alterparam o0=1
reset
dc Iline 1.5u 12u 0.25u
let isel_offs127_v = minimum(v(isel))
echo "isel_offs127_v = $&isel_offs127_v"
.endc
.end
