* pectherm start-up testbench
* ============================================================================
* startup.sp   Core start-up after supply ramps and enable pulses
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include cells/pectherm.spice

.param ramp   = 10u
.param pulsed = 0

* ----------------------------------------------------------------------------
* Supply ramp, EN tied to the supply or pulsed
* ----------------------------------------------------------------------------
* EN reaches the pin through 1 kOhm from one source and 1 GOhm from the other,
* so one deck serves every case.
Vdd  vdd 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
Rtie vdd en {1k + pulsed*1G}
Ven  ens 0 pwl(0 0 20u 0 20.02u {vdd} 60u {vdd} 60.02u 0 80u 0 80.02u {vdd}
+              100u {vdd} 100.02u 0 101u 0 101.02u {vdd})
Ren  ens en {1G - pulsed*(1G - 1k)}
Rg7  vdd g7 1k

xdut vdd 0 en g7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out pectherm
Cload out 0 5p

* die temperature as a voltage, for kT/q
Btemp tempc 0 v = temper

.control
* Each case is its own transient. Run together in one circuit, the channels
* forced each other's time steps and the comparator stalled the run. The
* 20 ns step limit keeps the fast ramp at ff and -40 C from stalling. The
* 1 ms ramp runs at 100 ns, which stalled near VDD = 1.6 V on the schematic
* linearizer but not on the extracted one, whose wiring loads the trigger.
define ptat(q1, q2, temp) (q1 - q2) / (8.617333e-5 * (temp + 273.15) * ln(8))

alterparam pulsed=1
reset
tran 50n 160u 0 20n
let ratio = ptat(v(xdut.xcore.q1), v(xdut.xcore.q2), v(tempc))
meas tran pulse_first find ratio at=58u
meas tran pulse_end find ratio at=155u
echo "ptat_ratio = $&pulse_first"
echo "ptat_ratio = $&pulse_end"
destroy all

alterparam pulsed=0
reset
tran 50n 80u 0 20n
let ratio = ptat(v(xdut.xcore.q1), v(xdut.xcore.q2), v(tempc))
meas tran fast_end find ratio at=79u
echo "ptat_ratio = $&fast_end"
destroy all

alterparam ramp=1m
reset
tran 200n 1.06m 0 100n
let ratio = ptat(v(xdut.xcore.q1), v(xdut.xcore.q2), v(tempc))
meas tran slow_end find ratio at=1.055m
echo "ptat_ratio = $&slow_end"
.endc
.end
