* pectherm fit table testbench
* ============================================================================
* fit_table.sp   Line reference currents and load resistance over temperature
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include benches/drive.spice

* power-up, then EN
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven ens 0 pwl(0 0 12u 0 12.02u {vdd})
Ren ens en 1k

* ----------------------------------------------------------------------------
* Channel wired by hand, with ammeters on the line references
* ----------------------------------------------------------------------------
xcore vdd 0 en ip_conv ip_tail ip_core ip_offs ptat_core
xconv vdd 0 en ip_conv ip_tail iv_conv iv_offs vbe_converter
Vip  ip_core ip_lin 0
Viv  iv_lin  iv_conv 0
xlin vdd 0 en ip_lin iv_lin isel sel linearizer
xout vdd 0 en isel ip_offs iv_offs g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 outm output_mirror
Cloadm outm 0 5p

* replica of R_L, same rppd geometry, read with a known current
Irl 0 rl 10u
XRrl rl 0 0 rppd w=1e-6 l=194.3e-6

.control
* one settled power-up per temperature, as in the transfer testbench
echo "temp_c i_p i_v r_l" > fit_table.dat
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  tran 100n 50u 0 50n
  meas tran i_p avg i(vip) from=45u to=50u
  meas tran i_v avg i(viv) from=45u to=50u
  meas tran v_rl avg v(rl) from=45u to=50u
  let r_l = v_rl / 10u
  echo "$t $&i_p $&i_v $&r_l" >> fit_table.dat
  destroy all
end
.endc
.end
