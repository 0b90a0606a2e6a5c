* pectherm start-up testbench
* ============================================================================
* startup.sp   Core start-up after supply ramps and enable pulses
* ============================================================================

.include cells/vbe_converter.spice
.include cells/linearizer.spice
.include cells/pectherm.spice

* ----------------------------------------------------------------------------
* Three channels: fast ramp, slow ramp, enable pulses
* ----------------------------------------------------------------------------
* Each channel has its own supply, and its pins follow that supply through
* 1 kOhm. GAIN is 128 (GAIN7 high) and OFFS is 0.
Vfast vfast 0 pwl(0 0 1u 0 11u {vdd})
Vslow vslow 0 pwl(0 0 1u 0 1001u {vdd})
Vpuls vpuls 0 pwl(0 0 1u 0 11u {vdd})
Vpen  penab 0 pwl(0 0 100u 0 100.02u {vdd} 300u {vdd} 300.02u 0 400u 0 400.02u {vdd}
+                 420u {vdd} 420.02u 0 421u 0 421.02u {vdd})

Rfe  vfast enf 1k
Rfg  vfast gf7 1k
xfast vfast 0 enf gf7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outf pectherm
Cfast outf 0 5p

Rse  vslow ens 1k
Rsg  vslow gs7 1k
xslow vslow 0 ens gs7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outs pectherm
Cslow outs 0 5p

Rpe  penab enp 1k
Rpg  vpuls gp7 1k
xpuls vpuls 0 enp gp7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outp pectherm
Cpuls outp 0 5p

* die temperature as a voltage, for kT/q
Btemp tempc 0 v = temper

.options method=gear reltol=1e-4
.control
tran 50n 1200u 0 500n
let vt = 8.617333e-5 * (v(tempc) + 273.15)
let ratio_fast = (v(xfast.xcore.q1) - v(xfast.xcore.q2)) / (vt * ln(8))
let ratio_slow = (v(xslow.xcore.q1) - v(xslow.xcore.q2)) / (vt * ln(8))
let ratio_puls = (v(xpuls.xcore.q1) - v(xpuls.xcore.q2)) / (vt * ln(8))
meas tran fast_80u  find ratio_fast at=80u
meas tran pulse_250u find ratio_puls at=250u
meas tran pulse_end find ratio_puls at=1190u
meas tran fast_end  find ratio_fast at=1190u
meas tran slow_end  find ratio_slow at=1190u
echo "ptat_ratio = $&fast_80u"
echo "ptat_ratio = $&pulse_250u"
echo "ptat_ratio = $&pulse_end"
echo "ptat_ratio = $&fast_end"
echo "ptat_ratio = $&slow_end"
.endc
.end
