* ============================================================================
* converter_ota.spice   PMOS-input OTA of the VBE-to-current loop
* ============================================================================
.subckt converter_ota VDD VSS EN IP_TAIL INP INN OUT

* MOS junction areas are left at as=0, so the kit computes them from w, l, ng.

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
XMENP   enb    EN     VDD      VDD      sg13_hv_pmos w=1u   l=1u
XMENN   enb    EN     VSS      VSS      sg13_hv_nmos w=0.5u l=1u

* ----------------------------------------------------------------------------
* Input pair and mirror load
* ----------------------------------------------------------------------------
* Pair bodies sit on the tail to keep the tail below VDD - 0.6 V at slow_cold.
XMI1    mirror INP    IP_TAIL  IP_TAIL  sg13_hv_pmos w=2u l=8u
XMI2    OUT    INN    IP_TAIL  IP_TAIL  sg13_hv_pmos w=2u l=8u

* load units match the common-source units of the stage
XML1    mirror mirror VSS      VSS      sg13_hv_nmos w=4u l=12u ng=2
XML2    OUT    mirror VSS      VSS      sg13_hv_nmos w=4u l=12u ng=2

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
XCC     OUT    VSS    cap_cmim w=40e-6 l=40e-6

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMD1    OUT    enb    VSS      VSS      sg13_hv_nmos w=0.5u l=1u

.ends converter_ota
