* ============================================================================
* converter_stage.spice   VBE diode, R2 copy and I_V outputs
* ============================================================================
.subckt converter_stage VDD VSS EN IP_CONV GATE VR2 IV_LIN IV_OFFS

* MOS junction areas are left at as=0, so the kit computes them from w, l, ng.

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
XMENP   enb    EN     VDD  VDD  sg13_hv_pmos w=1u   l=1u
XMENN   enb    EN     VSS  VSS  sg13_hv_nmos w=0.5u l=1u

* ----------------------------------------------------------------------------
* Q3, 4 units at 1 uA each
* ----------------------------------------------------------------------------
* Self-heating is off (selft=0). Each unit dissipates under 1 uW, under 10 mK
* of rise, and the kit's thermal node turns the operating point into NaN.
XQ3_1   IP_CONV IP_CONV VSS VSS   npn13G2      Nx=1 selft=0
XQ3_2   IP_CONV IP_CONV VSS VSS   npn13G2      Nx=1 selft=0
XQ3_3   IP_CONV IP_CONV VSS VSS   npn13G2      Nx=1 selft=0
XQ3_4   IP_CONV IP_CONV VSS VSS   npn13G2      Nx=1 selft=0

* ----------------------------------------------------------------------------
* Common-source device and PMOS diode
* ----------------------------------------------------------------------------
* NMOS unit 2u/12u at I_V/8, PMOS unit 2u/4u at I_V/16
XMCS    cs     GATE   VSS  VSS  sg13_hv_nmos w=4u l=12u ng=2
XMCSC   pd     ncv    cs   VSS  sg13_hv_nmos w=4u l=6u ng=2
XMPD    pm     pd     VDD  VDD  sg13_hv_pmos w=8u l=4u ng=4
XMPDC   pd     pcv    pm   VDD  sg13_hv_pmos w=8u l=6u ng=4

* ----------------------------------------------------------------------------
* R2 branch, gain 4
* ----------------------------------------------------------------------------
XMPR    pr     pd     VDD  VDD  sg13_hv_pmos w=32u l=4u ng=16
XMPRC   VR2    pcv    pr   VDD  sg13_hv_pmos w=32u l=6u ng=16
XR2     VR2    VSS    VSS  rppd         w=1e-6 l=322e-6

* ----------------------------------------------------------------------------
* I_V sinks
* ----------------------------------------------------------------------------
XMNL    nl     GATE   VSS  VSS  sg13_hv_nmos w=16u l=12u ng=8
XMNLC   IV_LIN ncv    nl   VSS  sg13_hv_nmos w=16u l=6u ng=8
XMNO    no     GATE   VSS  VSS  sg13_hv_nmos w=2u l=12u
XMNOC   IV_OFFS ncv   no   VSS  sg13_hv_nmos w=2u l=6u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Both bias legs hang off GATE rather than the PMOS diode, so the cascodes
* turn on as soon as the OTA drives GATE high and the loop cannot stall.
XMB1    pcv    GATE   VSS  VSS  sg13_hv_nmos w=1u l=12u
XMPB1   pcv    pcv    pbs  VDD  sg13_hv_pmos w=1u l=16u
XMPB2   ncv    pcv    VDD  VDD  sg13_hv_pmos w=1u l=16u
XMNB2   ncv    ncv    nbs  VSS  sg13_hv_nmos w=0.5u l=40u

* switches open both bias diodes while the gates are parked
XMSW1   pbs    enb    VDD  VDD  sg13_hv_pmos w=2u l=1u
XMSW2   nbs    EN     VSS  VSS  sg13_hv_nmos w=2u l=1u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
CW1     GATE   VSS    20f
CW2     pd     VDD    10f
CW3     VR2    VSS    10f

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMD2    pd     EN     VDD  VDD  sg13_hv_pmos w=0.5u l=1u

* Cascode gates are parked at the far rail while off, with the mirrors cut
* by pd and GATE. From there the bias diodes reach their level in well under
* a microsecond, where a 0.5 uA leg would need about 2 us to slew them.
XMD1    pcv    enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMD3    ncv    EN     VDD  VDD  sg13_hv_pmos w=0.5u l=1u
XMD4    IP_CONV enb   VSS  VSS  sg13_hv_nmos w=0.5u l=1u

.ends converter_stage
