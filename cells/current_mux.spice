* ============================================================================
* current_mux.spice   Line select switches and dump diode
* ============================================================================
* Junction areas are left at as=0, so the kit model computes them from w and ng.

.subckt current_mux VDD VSS SEL SELB COLD HOT ISEL IP_LIN

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* SEL high: cold line to ISEL, hot line to the dump diode
XMS1 COLD SEL  ISEL VSS sg13_hv_nmos w=2u l=0.5u
XMS2 COLD SELB ISEL VDD sg13_hv_pmos w=4u l=0.5u
XMS3 HOT  SEL  dump VSS sg13_hv_nmos w=2u l=0.5u
XMS4 HOT  SELB dump VDD sg13_hv_pmos w=4u l=0.5u

* SEL low: hot line to ISEL, cold line to the dump diode
XMS5 HOT  SELB ISEL VSS sg13_hv_nmos w=2u l=0.5u
XMS6 HOT  SEL  ISEL VDD sg13_hv_pmos w=4u l=0.5u
XMS7 COLD SELB dump VSS sg13_hv_nmos w=2u l=0.5u
XMS8 COLD SEL  dump VDD sg13_hv_pmos w=4u l=0.5u

* ----------------------------------------------------------------------------
* Dump diode
* ----------------------------------------------------------------------------

* Same structure as the output mirror input, so the idle line sits near V(ISEL)
XMD1 dump_source dump         VDD         VDD sg13_hv_pmos w=24u l=16u ng=4
XMD2 dump        dump_cascode dump_source VDD sg13_hv_pmos w=24u l=4u ng=4

* cascode gate one NMOS VGS below the dump node
XMD3 VDD         dump         dump_cascode VSS sg13_hv_nmos w=8u   l=2u
XMD4 dump_cascode IP_LIN      VSS          VSS sg13_hv_nmos w=2.7u l=44u ng=3

.ends current_mux
