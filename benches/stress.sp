* pectherm bipolar stress testbench
* ============================================================================
* stress.sp   Largest npn13G2 collector-emitter voltage, power-up and enable
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include cells/pectherm.spice
.include benches/drive.spice

* 2 us power-up, then EN low for 20 us and high again
Vdd vdd 0 pwl(0 0 2u {vdd})
Ven ens 0 pwl(0 0 2u {vdd} 40u {vdd} 40.02u 0 60u 0 60.02u {vdd})
Ren ens en 1k

xdut vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm
Cload out 0 5p

.control
tran 10n 100u 0 50n
* every npn13G2 is diode-connected with its emitter on VSS
meas tran vce_q1 max v(xdut.xcore.q1)
meas tran vce_q2 max v(xdut.xcore.q2)
meas tran vce_qb max v(xdut.xcore.qb)
meas tran vce_q3 max v(xdut.ip_conv)
echo "vce_max_v = $&vce_q1"
echo "vce_max_v = $&vce_q2"
echo "vce_max_v = $&vce_qb"
echo "vce_max_v = $&vce_q3"
.endc
.end
