* ============================================================================
* ptat_core.spice   Self-biased delta-VBE core with PTAT outputs
* ============================================================================
.subckt ptat_core VDD VSS EN IP_CONV IP_TAIL IP_LIN IP_OFFS

* MOS junction areas are left at as=0, so the kit computes them from w, l, ng.

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
XMENP   enb    EN     VDD  VDD  sg13_hv_pmos w=1u   l=1u
XMENN   enb    EN     VSS  VSS  sg13_hv_nmos w=0.5u l=1u

* ----------------------------------------------------------------------------
* Bipolar pair and R1
* ----------------------------------------------------------------------------
* Self-heating is off (selft=0). Each unit dissipates under 1 uW, under 10 mK
* of rise, and the kit's thermal node turns the operating point into NaN.

* Q1, 8 units at 0.5 uA each
XQ1_1 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 q1 q1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 q1 q1 VSS VSS npn13G2 Nx=1 selft=0

* Q2, 64 units at 62.5 nA each
XQ2_01 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_02 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_03 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_04 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_05 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_06 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_07 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_08 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_09 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_10 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_11 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_12 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_13 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_14 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_15 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_16 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_17 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_18 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_19 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_20 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_21 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_22 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_23 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_24 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_25 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_26 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_27 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_28 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_29 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_30 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_31 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_32 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_33 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_34 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_35 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_36 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_37 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_38 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_39 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_40 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_41 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_42 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_43 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_44 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_45 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_46 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_47 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_48 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_49 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_50 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_51 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_52 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_53 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_54 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_55 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_56 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_57 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_58 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_59 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_60 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_61 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_62 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_63 q2 q2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_64 q2 q2 VSS VSS npn13G2 Nx=1 selft=0

* R1 carries delta-VBE between r1 and q2
XR1     r1     q2     VSS  rppd         w=1e-6 l=53e-6

* ----------------------------------------------------------------------------
* NMOS pair, cascoded
* ----------------------------------------------------------------------------
* Q1 side is the NMOS diode, Q2 side the PMOS diode
XMN1C   ngate  ncasc  n1   VSS  sg13_hv_nmos w=8u l=2u ng=2
XMN1    n1     ngate  q1   VSS  sg13_hv_nmos w=32u l=8u ng=4
XMN2C   pgate  ncasc  n2   VSS  sg13_hv_nmos w=8u l=2u ng=2
XMN2    n2     ngate  r1   VSS  sg13_hv_nmos w=32u l=8u ng=4

* ----------------------------------------------------------------------------
* PMOS mirror, cascoded
* ----------------------------------------------------------------------------
* unit 2u/4u at I_P/8
XMP1    p1     pgate  VDD  VDD  sg13_hv_pmos w=16u l=4u ng=8
XMP1C   ngate  pcasc  p1   VDD  sg13_hv_pmos w=16u l=2u ng=8
XMP2    p2     pgate  VDD  VDD  sg13_hv_pmos w=16u l=4u ng=8
XMP2C   pgate  pcasc  p2   VDD  sg13_hv_pmos w=16u l=2u ng=8

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* ncasc sits one long-device VGS above a replica of q1 (QB at 0.5 uA per unit)
XMPB    pb     pgate  VDD  VDD  sg13_hv_pmos w=2u l=4u
XMPBC   ncasc  pcasc  pb   VDD  sg13_hv_pmos w=2u l=2u
XMNB    ncasc  ncasc  qb   VSS  sg13_hv_nmos w=1u   l=20u
XQB1    qb     qb     VSS  VSS  npn13G2      Nx=1 selft=0
XQB2    qb     qb     VSS  VSS  npn13G2      Nx=1 selft=0

* pcasc from a long PMOS diode fed by an eighth-size copy of the NMOS pair
XMNY    pcasc  ngate  qb   VSS  sg13_hv_nmos w=2u l=4u
XMPC    pcasc  pcasc  VDD  VDD  sg13_hv_pmos w=1u l=10u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The kick holds until current flows in the PMOS mirror, sensed by a copy into
* an NMOS diode. Sensing ngate instead lets the kick go while the NMOS
* cascodes are still off, and the core then sticks at zero (slow_cold, -40 C).
XMSX    sense  pgate  VDD  VDD  sg13_hv_pmos w=2u   l=4u
XMSD    sense  sense  VSS  VSS  sg13_hv_nmos w=1u   l=4u
XMSP    start  enb    VDD  VDD  sg13_hv_pmos w=0.5u l=50u
XMSN    start  sense  VSS  VSS  sg13_hv_nmos w=4u   l=2u
XMS1    pgate  start  VSS  VSS  sg13_hv_nmos w=4u   l=1u
XMS2    pcasc  start  VSS  VSS  sg13_hv_nmos w=4u   l=1u

* MOS capacitor on start keeps the node from stepping hard during a slow
* supply ramp, when every device around it is below threshold.
XMSC    VSS    start  VSS  VSS  sg13_hv_nmos w=4u   l=4u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMD1    pgate  EN     VDD  VDD  sg13_hv_pmos w=0.5u l=1u
XMD2    pcasc  EN     VDD  VDD  sg13_hv_pmos w=0.5u l=1u
XMD3    ngate  enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMD4    ncasc  enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMD5    start  enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMD6    sense  enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u

* Diode nodes are shorted while off, so no npn13G2 is left at zero current
* on a floating node (the cold model stalls the time step there).
XMD7    q1     enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMD8    q2     enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u
XMD9    qb     enb    VSS  VSS  sg13_hv_nmos w=0.5u l=1u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
CW1     q1     VSS    20f
CW2     q2     VSS    40f
CW3     pgate  VDD    20f
CW4     pcasc  VDD    20f
CW5     ngate  VSS    10f

* ----------------------------------------------------------------------------
* PTAT outputs
* ----------------------------------------------------------------------------
XMOC    oc     pgate  VDD  VDD  sg13_hv_pmos w=16u l=4u ng=8
XMOCC   IP_CONV pcasc oc   VDD  sg13_hv_pmos w=16u l=2u ng=8
XMOT    ot     pgate  VDD  VDD  sg13_hv_pmos w=16u l=4u ng=8
XMOTC   IP_TAIL pcasc ot   VDD  sg13_hv_pmos w=16u l=2u ng=8
XMOL    ol     pgate  VDD  VDD  sg13_hv_pmos w=16u l=4u ng=8
XMOLC   IP_LIN pcasc  ol   VDD  sg13_hv_pmos w=16u l=2u ng=8
XMOO    oo     pgate  VDD  VDD  sg13_hv_pmos w=2u l=4u
XMOOC   IP_OFFS pcasc oo   VDD  sg13_hv_pmos w=2u l=2u

.ends ptat_core
