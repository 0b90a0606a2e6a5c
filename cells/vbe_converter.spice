* ============================================================================
* vbe_converter.spice   VBE-to-current converter, I_V = VBE/R2
* ============================================================================
.subckt vbe_converter VDD VSS EN IP_CONV IP_TAIL IV_LIN IV_OFFS

* V(R2) goes to the inverting input, so the loop around the stage is negative
XOTA    VDD VSS EN IP_TAIL IP_CONV vr2 gate converter_ota
XSTAGE  VDD VSS EN IP_CONV gate vr2 IV_LIN IV_OFFS converter_stage

.ends vbe_converter
