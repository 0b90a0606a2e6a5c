* pectherm enable testbench
* ============================================================================
* enable.sp   Output settling after EN rises, nominal codes
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include cells/pectherm.spice
.include benches/drive.spice

Vdd vdd 0 {vdd}

* EN rises at 10 us with a 20 ns edge
Ven ens 0 pwl(0 0 10u 0 10.02u {vdd})
Ren ens en 1k

xdut vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm
Cload out 0 5p

.control
tran 20n 110u 0 20n
let out = v(out)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata enable.dat out en
.endc
.end
