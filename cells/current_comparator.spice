* ============================================================================
* current_comparator.spice   Segment comparator with hysteresis and SEL drive
* ============================================================================
* Junction areas are left at as=0, so the kit model computes them from w and ng.

.subckt current_comparator VDD VSS EN ENB FINE_P FINE_PC FINE_V FINE_VC SEL SELB

* ----------------------------------------------------------------------------
* Current comparison
* ----------------------------------------------------------------------------

* u_P side sources, u_V side sinks, so sense falls when I_V/I_P > theta
XMP1  source_p FINE_P  VDD      VDD sg13_hv_pmos w={1e-6*lin_cmp_p} l=20u ng={lin_cmp_p}
XMP2  sense    FINE_PC source_p VDD sg13_hv_pmos w={1e-6*lin_cmp_p} l=4u ng={lin_cmp_p}
XMN1  source_n FINE_V  VSS      VSS sg13_hv_nmos w={1e-6*lin_cmp_v} l=20u ng={lin_cmp_v}
XMN2  sense    FINE_VC source_n VSS sg13_hv_nmos w={1e-6*lin_cmp_v} l=4u ng={lin_cmp_v}

* hysteresis
* The leg adds about 0.5 % to the u_P side while SEL is low, so a rising
* temperature sweep switches at exactly theta and a falling one 0.5 % above.
* Its length follows lin_cmp_p to hold that fraction for any count. The leg
* is steered to VSS rather than cut, so its drain never floats.
XMH1  hyst     FINE_P  VDD      VDD sg13_hv_pmos w=0.3u l={1.6e-3/lin_cmp_p}
XMH2  source_p SEL     hyst     VDD sg13_hv_pmos w=0.5u l=0.5u
XMH3  VSS      SELB    hyst     VDD sg13_hv_pmos w=0.5u l=0.5u

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* The load is a fixed u_P copy, so the stage draws no more than that at the trip point.
XMG1  gain     sense   VSS      VSS sg13_hv_nmos w=1u l=1u
XMG2  gain     FINE_P  VDD      VDD sg13_hv_pmos w=16u l=20u ng=16

* ----------------------------------------------------------------------------
* Schmitt trigger
* ----------------------------------------------------------------------------

XMS1  upper    gain    VDD      VDD sg13_hv_pmos w=1u   l=0.5u
XMS2  trigger  gain    upper    VDD sg13_hv_pmos w=1u   l=0.5u
XMS3  trigger  gain    lower    VSS sg13_hv_nmos w=0.5u l=0.5u
XMS4  lower    gain    VSS      VSS sg13_hv_nmos w=0.5u l=0.5u
XMS5  upper    trigger VSS      VDD sg13_hv_pmos w=0.5u l=0.5u
XMS6  lower    trigger VDD      VSS sg13_hv_nmos w=0.5u l=0.5u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

XMO1  SEL      trigger VDD      VDD sg13_hv_pmos w=1u   l=0.5u
XMO2  SEL      trigger VSS      VSS sg13_hv_nmos w=0.5u l=0.5u
XMO3  SELB     SEL     VDD      VDD sg13_hv_pmos w=1u   l=0.5u
XMO4  SELB     SEL     VSS      VSS sg13_hv_nmos w=0.5u l=0.5u

* decision filter
* MIM capacitors on the comparison, gain and trigger nodes. The gain stage
* and the Schmitt trigger otherwise regenerate on 2 fF, which stalls the
* transient time step, and the filter also rides out short disturbances of
* sense. The gain node slews 1 V in about 0.4 us on its u_P load.
XCS   sense    VSS     cap_cmim w=7e-6 l=7e-6
XCG   gain     VSS     cap_cmim w=8e-6 l=8e-6
XCT   trigger  VSS     cap_cmim w=7e-6 l=7e-6
XCU   upper    VDD     cap_cmim w=7e-6 l=7e-6
XCL   lower    VSS     cap_cmim w=7e-6 l=7e-6

* wire loads, SEL and SELB run to the multiplexer
CWS   SEL      VSS     10f
CWSB  SELB     VSS     10f

* The hysteresis node needs its wire load as well. With no charge on it the
* transient does not converge once the trigger starts to regenerate.
CWH   hyst     VSS     5f

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* SEL rests high (cold line selected) while EN is low.
XMD1  sense    ENB     VSS      VSS sg13_hv_nmos w=1u l=0.5u
XMD2  gain     EN      VDD      VDD sg13_hv_pmos w=1u l=0.5u

.ends current_comparator
