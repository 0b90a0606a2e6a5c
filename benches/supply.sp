* pectherm supply current testbench
* ============================================================================
* supply.sp   Supply current with the output settled, nominal codes
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include cells/pectherm.spice
.include benches/drive.spice

* power-up, then EN
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven ens 0 pwl(0 0 12u 0 12.02u {vdd})
Ren ens en 1k

xdut vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm
Cload out 0 5p

.control
tran 50n 80u 0 50n
meas tran idd avg i(vdd) from=60u to=80u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
