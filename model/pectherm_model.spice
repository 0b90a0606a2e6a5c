* ============================================================================
* pectherm_model.spice   Behavioural pectherm from the model_* parameters
* ============================================================================
* The deck loads the compiled model/pectherm.va (build/model/pectherm.osdi)
* and defines every .param model_NAME before it includes this file.

.subckt pectherm_model VDD VSS EN GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OFFS7 OFFS6 OFFS5 OFFS4 OFFS3 OFFS2 OFFS1 OFFS0 OUT

nmodel VDD VSS EN GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OFFS7 OFFS6 OFFS5 OFFS4 OFFS3 OFFS2 OFFS1 OFFS0 OUT pectherm_osdi

.model pectherm_osdi pectherm_model
+ dvbe0={model_dvbe0}         dvbe1={model_dvbe1}         dvbe2={model_dvbe2}
+ vbe0={model_vbe0}           vbe1={model_vbe1}           vbe2={model_vbe2}
+ vbe3={model_vbe3}
+ rtc1={model_rtc1}           rtc2={model_rtc2}
+ rp={model_rp}               rv={model_rv}
+ beta_cold={model_beta_cold} a_cold={model_a_cold}       off_cold={model_off_cold}
+ beta_hot={model_beta_hot}   a_hot={model_a_hot}         off_hot={model_off_hot}
+ theta={model_theta}         hyst={model_hyst}
+ gain0={model_gain0}         gain_step={model_gain_step}
+ unit0={model_unit0}         unit1={model_unit1}
+ rload={model_rload}

.ends pectherm_model
