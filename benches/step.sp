* pectherm segment step testbench
* ============================================================================
* step.sp   Output step where the segment changes, nominal codes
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
* Each point is a settled power-up at one temperature, because the channel
* has no DC operating point that ngspice finds from zero. The switch-over of
* this sample is found by bisection on SEL over the whole range, then both
* lines are read close to it.
echo "temp out sel" > step.dat
setplot const
* SEL swings rail to rail, and every supply of the corners is above 3 V
let half = 1.5
let low = -40
let high = 125
let probe = 0
let side = 0
while high - low > 0.1
  let probe = (low + high) / 2
  option temp=$&probe
  tran 100n 50u 0 50n
  meas tran out_v avg v(out) from=45u to=50u
  meas tran sel_v avg v(xdut.sel) from=45u to=50u
  echo "$&probe $&out_v $&sel_v" >> step.dat
  set selected = "$&sel_v"
  destroy all
  setplot const
  let side = $selected
  if side > half
    let low = probe
  else
    let high = probe
  end
end

* two more points on each side of the change
let probe = low - 1.0
option temp=$&probe
tran 100n 50u 0 50n
meas tran out_v avg v(out) from=45u to=50u
meas tran sel_v avg v(xdut.sel) from=45u to=50u
echo "$&probe $&out_v $&sel_v" >> step.dat
destroy all
setplot const
let probe = low - 0.5
option temp=$&probe
tran 100n 50u 0 50n
meas tran out_v avg v(out) from=45u to=50u
meas tran sel_v avg v(xdut.sel) from=45u to=50u
echo "$&probe $&out_v $&sel_v" >> step.dat
destroy all
setplot const
let probe = high + 0.5
option temp=$&probe
tran 100n 50u 0 50n
meas tran out_v avg v(out) from=45u to=50u
meas tran sel_v avg v(xdut.sel) from=45u to=50u
echo "$&probe $&out_v $&sel_v" >> step.dat
destroy all
setplot const
let probe = high + 1.0
option temp=$&probe
tran 100n 50u 0 50n
meas tran out_v avg v(out) from=45u to=50u
meas tran sel_v avg v(xdut.sel) from=45u to=50u
echo "$&probe $&out_v $&sel_v" >> step.dat
destroy all
setplot const
.endc
.end
