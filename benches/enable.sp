* pectherm enable testbench
* ============================================================================
* enable.sp   Output settling after EN rises, at the end codes of the trim
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include cells/pectherm.spice
.include benches/drive.spice

Vdd vdd 0 {vdd}

* EN rises at 2 us with a 20 ns edge
Ven ens 0 pwl(0 0 2u 0 2.02u {vdd})
Ren ens en 1k

xdut vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm
Cload out 0 5p

.control
set wr_singlescale
set wr_vecnames

* trim ends
* Every code set is its own power-up from EN, and the files are named by the
* pin values (OFFS 255 is -127). OFFS -127 leaves the output mirror's input
* the least current, and with it GAIN 0 or 255 was the slowest of the six
* sets of both GAIN ends and OFFS -127, 0 and +127 at all nine points, so
* OFFS 0 and +127 are left out. The 30 us after EN leave the last tenth of
* the record settled up to 27 us, and the 20 ns step limit keeps the cold
* power-ups from stalling.
foreach gain 0 255
  foreach offs 255
    alterparam gain_code = $gain
    alterparam offs_code = $offs
    reset
    tran 20n 32u 0 20n
    let out = v(out)
    let en = v(en)
    wrdata enable_g{$gain}_o{$offs}.dat out en
    destroy all
  end
end
.endc
.end
