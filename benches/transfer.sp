* pectherm transfer testbench
* ============================================================================
* transfer.sp   Untrimmed output over temperature, nominal codes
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
* The channel has no DC operating point that ngspice finds from zero, so
* every temperature is a power-up transient read after it has settled.
* The step is held to 50 ns because cold power-ups stall at 200 ns.
echo "temp out sel" > transfer.dat
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  tran 100n 50u 0 50n
  meas tran out_v avg v(out) from=45u to=50u
  meas tran sel_v avg v(xdut.sel) from=45u to=50u
  echo "$t $&out_v $&sel_v" >> transfer.dat
  destroy all
end
.endc
.end
