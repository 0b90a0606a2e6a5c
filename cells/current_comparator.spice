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
* A stack of ten fine units adds u_P/10 to the P side while SEL is low, which
* is 1/(10 lin_cmp_p) of the threshold (0.53 % at 19 units), so a rising sweep
* switches at theta and a falling one that much above.
XMH1  h1       FINE_P  VDD      VDD sg13_hv_pmos w=1u l=20u
XMH2  h2       FINE_P  h1       VDD sg13_hv_pmos w=1u l=20u
XMH3  h3       FINE_P  h2       VDD sg13_hv_pmos w=1u l=20u
XMH4  h4       FINE_P  h3       VDD sg13_hv_pmos w=1u l=20u
XMH5  h5       FINE_P  h4       VDD sg13_hv_pmos w=1u l=20u
XMH6  h6       FINE_P  h5       VDD sg13_hv_pmos w=1u l=20u
XMH7  h7       FINE_P  h6       VDD sg13_hv_pmos w=1u l=20u
XMH8  h8       FINE_P  h7       VDD sg13_hv_pmos w=1u l=20u
XMH9  h9       FINE_P  h8       VDD sg13_hv_pmos w=1u l=20u
XMH10 hyst     FINE_P  h9       VDD sg13_hv_pmos w=1u l=20u

* The idle leg is steered into dump_p rather than cut or grounded, so hyst
* stays at the potential of source_p and no charge is kicked into sense when
* SEL changes. dump_p is a replica of one comparator P leg, unit and
* cascode, drained to VSS. It always carries a unit, because a dump node
* left without current in one state keeps Newton from converging.
XMHS  source_p SEL     hyst     VDD sg13_hv_pmos w=0.5u l=0.5u
XMHI  dump_p   SELB    hyst     VDD sg13_hv_pmos w=0.5u l=0.5u
XMHB  dump_p   FINE_P  VDD      VDD sg13_hv_pmos w=1u   l=20u
XMHD  VSS      FINE_PC dump_p   VDD sg13_hv_pmos w=1u   l=4u

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* The load is a fixed copy of 4 u_P, so the stage draws no more than that at
* the trip point.
XMG1  gain     sense   VSS      VSS sg13_hv_nmos w=1u l=1u
XMG2  gain     FINE_P  VDD      VDD sg13_hv_pmos w=4u l=20u ng=4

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
* sense. The gain node slews 1 V in about 1.6 us on its 4 u_P load.
XCS   sense    VSS     cap_cmim w=7e-6 l=7e-6
XCG   gain     VSS     cap_cmim w=8e-6 l=8e-6
XCT   trigger  VSS     cap_cmim w=7e-6 l=7e-6
XCU   upper    VDD     cap_cmim w=7e-6 l=7e-6
XCL   lower    VSS     cap_cmim w=7e-6 l=7e-6

* hysteresis and select nodes
* Without charge on hyst, SEL and SELB the power-up transients stall once the
* trigger regenerates, so they carry small MIM capacitors.
XCH   hyst     VSS     cap_cmim w=3e-6 l=3e-6
XCSL  SEL      VSS     cap_cmim w=3e-6 l=3e-6
XCSB  SELB     VSS     cap_cmim w=3e-6 l=3e-6

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* SEL rests high (cold line selected) while EN is low.
XMD1  sense    ENB     VSS      VSS sg13_hv_nmos w=1u l=0.5u
XMD2  gain     EN      VDD      VDD sg13_hv_pmos w=1u l=0.5u

.ends current_comparator
