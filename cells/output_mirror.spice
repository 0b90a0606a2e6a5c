* ============================================================================
* output_mirror.spice   Gain-2 output mirror with gain and offset trim
* ============================================================================
* MOS junction areas are left at as=0 so that the kit computes them itself.

.subckt output_mirror VDD VSS EN ISEL IP_OFFS IV_OFFS
+ GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OFFS7 OFFS6 OFFS5 OFFS4 OFFS3 OFFS2 OFFS1 OFFS0 OUT

* Offset unit mix
* mix_p sets the I_P share of the offset unit against the whole I_V share.
* units_v follows it, so that one unit of the summing diode stays 10 nA.
* Both currents fall with the same resistor as the load rises, so OUT's unit
* is flat where I_V + (mix_p/units_p) I_P is. 17 takes the I_P share to
* 0.57 of I_V, which cancels the VBE slope; 20 left +190 ppm/K.
.param mix_p   = 17
.param units_p = 15
.param units_v = {floor(100 + 50*mix_p/units_p + 0.5)}

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
XIEN_P  ENB   EN    VDD VDD sg13_hv_pmos w=1u l=0.5u
XIEN_N  ENB   EN    VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG7_P  GB7   GAIN7 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG7_N  GB7   GAIN7 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG6_P  GB6   GAIN6 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG6_N  GB6   GAIN6 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG5_P  GB5   GAIN5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG5_N  GB5   GAIN5 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG4_P  GB4   GAIN4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG4_N  GB4   GAIN4 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG3_P  GB3   GAIN3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG3_N  GB3   GAIN3 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG2_P  GB2   GAIN2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG2_N  GB2   GAIN2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG1_P  GB1   GAIN1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG1_N  GB1   GAIN1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIG0_P  GB0   GAIN0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIG0_N  GB0   GAIN0 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO7_P  OB7   OFFS7 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO7_N  OB7   OFFS7 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO6_P  OB6   OFFS6 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO6_N  OB6   OFFS6 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO5_P  OB5   OFFS5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO5_N  OB5   OFFS5 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO4_P  OB4   OFFS4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO4_N  OB4   OFFS4 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO3_P  OB3   OFFS3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO3_N  OB3   OFFS3 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO2_P  OB2   OFFS2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO2_N  OB2   OFFS2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO1_P  OB1   OFFS1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO1_N  OB1   OFFS1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XIO0_P  OB0   OFFS0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XIO0_N  OB0   OFFS0 VSS VSS sg13_hv_nmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XOFF_IN   ISEL    EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XOFF_VCP  VCP     EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XOFF_IV   IV_OFFS EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XOFF_PV1  VP1     EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XOFF_IP   IP_OFFS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XOFF_NP1  NP1     ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XOFF_NS2  NS2     ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XOFF_NS1  NS1     ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XOFF_OUT  OUT     ENB VSS VSS sg13_hv_nmos w=2u l=0.5u

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
* KICK pulls ISEL and VCP down until a copy of the input diode carries more
* than about 0.16 uA, a third of the input current at OFFS -127 and -40 C.
* ISEL has about 3,500 um2 of gate, and the line current less OFFS -127
* took 25 us to bring it down from VDD (enable bench, slow_cold, -40 C,
* extracted linearizer). The pull-up is 4 units of the summing diode, so it
* follows the offset unit and is off while EN is low. A sense copy of 1u/16u
* into an 8-finger mirror released the kick about 2 us late, and ISEL then
* sat 0.1 V below its final value.
XKOFF KICK   ENB    VSS VSS sg13_hv_nmos w=1u l=0.5u
XKUP  KICK   VP1    VDD VDD sg13_hv_pmos w=4u l=4u ng=4
XKI   ISEL   KICK   VSS VSS sg13_hv_nmos w=1u l=2u
XKV   VCP    KICK   VSS VSS sg13_hv_nmos w=1u l=2u
XKSC  KSENSE ISEL   VDD VDD sg13_hv_pmos w=6u l=16u
XKSD  KSENSE KSENSE VSS VSS sg13_hv_nmos w=1u l=4u
XKD   KICK   KSENSE VSS VSS sg13_hv_nmos w=1u l=4u

* summing diode boost
* BOOST adds a 16u/1u copy of NP1 to the feed of IV_OFFS and VP1 until a
* 16-unit copy of VP1 carries more than two I_P offset units. At OFFS -127
* the line current otherwise reached ISEL about 2 us before the sourcing
* legs, and ISEL recovered from 0.36 V below its final value on 0.5 uA.
XBR   BSENSE ENB    VSS VSS sg13_hv_nmos w=1u  l=0.5u
XBS   BSENSE VP1    VDD VDD sg13_hv_pmos w=16u l=4u ng=16
XBT   BSENSE NP1    VSS VSS sg13_hv_nmos w=1u  l=4u
XBH1  BH     NP1    VSS VSS sg13_hv_nmos w=1u  l=4u
XBH2  BSENSE BOOST  BH  VSS sg13_hv_nmos w=1u  l=0.5u
XBN1  BOOST  BSENSE VSS VSS sg13_hv_nmos w=1u  l=2u
XBN2  BOOST  ENB    VSS VSS sg13_hv_nmos w=1u  l=0.5u
XBP1  BX     ENB    VDD VDD sg13_hv_pmos w=1u  l=0.5u
XBP2  BOOST  BSENSE BX  VDD sg13_hv_pmos w=1u  l=2u
XBC   VSS    BOOST  VSS VSS sg13_hv_nmos w=4u  l=4u
XB1   BN     NP1    VSS VSS sg13_hv_nmos w=16u l=1u
XB2   IV_OFFS BOOST BN  VSS sg13_hv_nmos w=2u  l=2u

* ----------------------------------------------------------------------------
* Main mirror
* ----------------------------------------------------------------------------
* Every main device is the unit W/L = 6u/16u or a scaled copy of it, and every
* unit is its own instance because the kit draws width mismatch per instance.
* Input 4 units, fixed leg 7 units and GAIN7 leg 1 unit give exactly 2 at
* code 128. One LSB is 1/128 unit, so a gain step is 2^-10.
* The unit is 6u wide so that V(ISEL) stays above 1.4 V at 12 uA with ss
* devices, 125 C and 3.0 V. The 2u unit left 0.75 V there.

* input diode, low-voltage cascode
XMI1  AI  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMI2  AI  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMI3  AI  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMI4  AI  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMIC  ISEL VCP AI  VDD sg13_hv_pmos w=6u l=4u m=4

* cascode gate bias
* VCP follows ISEL down by one NMOS VGS, so the cascodes track the input
* device over 1.5 to 12 uA. The 1 uA sink also sets how fast VCP slews at
* enable.
XMFOL VDD ISEL VCP VSS sg13_hv_nmos w=8u l=2u
XMFB  FB  NP1  VSS VSS sg13_hv_nmos w=1u l=4u m=30
XMFBC VCP IP_OFFS FB  VSS sg13_hv_nmos w=1u l=4u m=30

* fixed output leg
XMF1  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMF2  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMF3  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMF4  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMF5  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMF6  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMF7  AF  ISEL VDD VDD sg13_hv_pmos w=6u l=16u
XMFC  OUT VCP  AF  VDD sg13_hv_pmos w=6u l=4u m=7

* gain legs
* Legs down to GAIN4 keep the unit width and scale the length. The narrower
* legs are made longer than the plain W/L ratio to offset their narrow-width
* threshold shift, and their cascodes keep the density. Every length is
* matched to the GAIN7 leg at 125 C (tt), where the code steps are read.
XMG7  A7  ISEL VDD VDD sg13_hv_pmos w=6u   l=16u
XMG7C OUT C7   A7  VDD sg13_hv_pmos w=6u   l=4u
XMG6  A6  ISEL VDD VDD sg13_hv_pmos w=6u   l=31.84u
XMG6C OUT C6   A6  VDD sg13_hv_pmos w=6u   l=8u
XMG5  A5  ISEL VDD VDD sg13_hv_pmos w=6u   l=63.5u
XMG5C OUT C5   A5  VDD sg13_hv_pmos w=6u   l=16u
XMG4  A4  ISEL VDD VDD sg13_hv_pmos w=6u   l=126.8u
XMG4C OUT C4   A4  VDD sg13_hv_pmos w=6u   l=32u
XMG3  A3  ISEL VDD VDD sg13_hv_pmos w=3u   l=128u
XMG3C OUT C3   A3  VDD sg13_hv_pmos w=3u   l=32u
XMG2  A2  ISEL VDD VDD sg13_hv_pmos w=1.5u l=130.3u
XMG2C OUT C2   A2  VDD sg13_hv_pmos w=1.5u l=32u
XMG1  A1  ISEL VDD VDD sg13_hv_pmos w=0.9u l=160u
XMG1C OUT C1   A1  VDD sg13_hv_pmos w=0.9u l=40u
XMG0  A0  ISEL VDD VDD sg13_hv_pmos w=0.9u l=320u
XMG0C OUT C0   A0  VDD sg13_hv_pmos w=0.9u l=80u

* A leg is cut at its cascode gate, so its main device drops into the linear
* region and the cascodes of the other legs keep their bias.
XSG7N VCP GAIN7 C7 VSS sg13_hv_nmos w=1u l=0.5u
XSG7P VCP GB7   C7 VDD sg13_hv_pmos w=1u l=0.5u
XSG7U C7  GAIN7 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG6N VCP GAIN6 C6 VSS sg13_hv_nmos w=1u l=0.5u
XSG6P VCP GB6   C6 VDD sg13_hv_pmos w=1u l=0.5u
XSG6U C6  GAIN6 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG5N VCP GAIN5 C5 VSS sg13_hv_nmos w=1u l=0.5u
XSG5P VCP GB5   C5 VDD sg13_hv_pmos w=1u l=0.5u
XSG5U C5  GAIN5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG4N VCP GAIN4 C4 VSS sg13_hv_nmos w=1u l=0.5u
XSG4P VCP GB4   C4 VDD sg13_hv_pmos w=1u l=0.5u
XSG4U C4  GAIN4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG3N VCP GAIN3 C3 VSS sg13_hv_nmos w=1u l=0.5u
XSG3P VCP GB3   C3 VDD sg13_hv_pmos w=1u l=0.5u
XSG3U C3  GAIN3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG2N VCP GAIN2 C2 VSS sg13_hv_nmos w=1u l=0.5u
XSG2P VCP GB2   C2 VDD sg13_hv_pmos w=1u l=0.5u
XSG2U C2  GAIN2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG1N VCP GAIN1 C1 VSS sg13_hv_nmos w=1u l=0.5u
XSG1P VCP GB1   C1 VDD sg13_hv_pmos w=1u l=0.5u
XSG1U C1  GAIN1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG0N VCP GAIN0 C0 VSS sg13_hv_nmos w=1u l=0.5u
XSG0P VCP GB0   C0 VDD sg13_hv_pmos w=1u l=0.5u
XSG0U C0  GAIN0 VDD VDD sg13_hv_pmos w=1u l=0.5u

* A cut leg's source node is parked at VDD. Left on the long main device
* alone it has almost no conductance, and ISEL steps pump it far outside
* the rails until the transient fails.
XSG7A A7  GAIN7 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG6A A6  GAIN6 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG5A A5  GAIN5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG4A A4  GAIN4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG3A A3  GAIN3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG2A A2  GAIN2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG1A A1  GAIN1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XSG0A A0  GAIN0 VDD VDD sg13_hv_pmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Offset unit
* ----------------------------------------------------------------------------
* Each matched device is one device of N fingers, because the kit draws the
* width error once per instance and m= copies would share one unit's draw.
* The cascodes, and the VCP sink above, keep m= because their mismatch only
* moves a drain voltage.

* I_P reference, stacked NMOS diode
XNP1  NP1     NP1     VSS VSS sg13_hv_nmos w={1e-6*units_p} l=4u ng={units_p}
XNP2  IP_OFFS IP_OFFS NP1 VSS sg13_hv_nmos w=1u l=4u m={units_p}

* I_P share sunk from the summing diode
XNM1  NM      NP1     VSS VSS sg13_hv_nmos w={1e-6*mix_p} l=4u ng={mix_p}
XNM2  IV_OFFS IP_OFFS NM  VSS sg13_hv_nmos w=1u l=4u m={mix_p}

* summing diode, I_V_OFFS plus the I_P share, 10 nA per unit
XPV1  VP1     VP1     VDD VDD sg13_hv_pmos w={1e-6*units_v} l=4u ng={units_v}
XPV2  IV_OFFS IV_OFFS VP1 VDD sg13_hv_pmos w=1u l=4u m={units_v}

* copy of 64 units into the NMOS reference of the sinking legs
* The copy recharges NS1 and NS2, the gates of the 127 sinking fingers, at
* enable. With 16 units (160 nA) NS1 settled 18 us after EN, and with 64
* 10 us (OFFS +127, slow_cold, -40 C, extracted linearizer).
XPC1  PC      VP1     VDD VDD sg13_hv_pmos w=64u l=4u ng=64
XPC2  NS2     IV_OFFS PC  VDD sg13_hv_pmos w=1u  l=4u m=64
XNS1  NS1     NS1     VSS VSS sg13_hv_nmos w=64u l=4u ng=64
XNS2  NS2     NS2     NS1 VSS sg13_hv_nmos w=1u  l=4u m=64

* Every leg conducts whatever the code, and the code only steers its drain
* to ISEL or to a rail. Cutting legs at the cascode gate took over 12 us to
* settle at 125 C, because the bias lines recharged the gates from 160 nA.

* sinking legs (positive offset)
XON6  Z6  NS1 VSS VSS sg13_hv_nmos w=64u l=4u ng=64
XON6C D6  NS2 Z6  VSS sg13_hv_nmos w=1u  l=4u m=64
XON5  Z5  NS1 VSS VSS sg13_hv_nmos w=32u l=4u ng=32
XON5C D5  NS2 Z5  VSS sg13_hv_nmos w=1u  l=4u m=32
XON4  Z4  NS1 VSS VSS sg13_hv_nmos w=16u l=4u ng=16
XON4C D4  NS2 Z4  VSS sg13_hv_nmos w=1u  l=4u m=16
XON3  Z3  NS1 VSS VSS sg13_hv_nmos w=8u  l=4u ng=8
XON3C D3  NS2 Z3  VSS sg13_hv_nmos w=1u  l=4u m=8
XON2  Z2  NS1 VSS VSS sg13_hv_nmos w=4u  l=4u ng=4
XON2C D2  NS2 Z2  VSS sg13_hv_nmos w=1u  l=4u m=4
XON1  Z1  NS1 VSS VSS sg13_hv_nmos w=2u  l=4u ng=2
XON1C D1  NS2 Z1  VSS sg13_hv_nmos w=1u  l=4u m=2
XON0  Z0  NS1 VSS VSS sg13_hv_nmos w=1u  l=4u
XON0C D0  NS2 Z0  VSS sg13_hv_nmos w=1u  l=4u

* sourcing legs (negative offset)
XOP6  Y6  VP1     VDD VDD sg13_hv_pmos w=64u l=4u ng=64
XOP6C E6  IV_OFFS Y6  VDD sg13_hv_pmos w=1u  l=4u m=64
XOP5  Y5  VP1     VDD VDD sg13_hv_pmos w=32u l=4u ng=32
XOP5C E5  IV_OFFS Y5  VDD sg13_hv_pmos w=1u  l=4u m=32
XOP4  Y4  VP1     VDD VDD sg13_hv_pmos w=16u l=4u ng=16
XOP4C E4  IV_OFFS Y4  VDD sg13_hv_pmos w=1u  l=4u m=16
XOP3  Y3  VP1     VDD VDD sg13_hv_pmos w=8u  l=4u ng=8
XOP3C E3  IV_OFFS Y3  VDD sg13_hv_pmos w=1u  l=4u m=8
XOP2  Y2  VP1     VDD VDD sg13_hv_pmos w=4u  l=4u ng=4
XOP2C E2  IV_OFFS Y2  VDD sg13_hv_pmos w=1u  l=4u m=4
XOP1  Y1  VP1     VDD VDD sg13_hv_pmos w=2u  l=4u ng=2
XOP1C E1  IV_OFFS Y1  VDD sg13_hv_pmos w=1u  l=4u m=2
XOP0  Y0  VP1     VDD VDD sg13_hv_pmos w=1u  l=4u
XOP0C E0  IV_OFFS Y0  VDD sg13_hv_pmos w=1u  l=4u

* magnitude steering, sinking legs to SINK or VDD, sourcing legs to SOURCE or VSS
XSN6B SINK   OFFS6 D6 VSS sg13_hv_nmos w=1u l=0.5u
XSN6D VDD    OB6   D6 VSS sg13_hv_nmos w=1u l=0.5u
XSP6B SOURCE OB6   E6 VDD sg13_hv_pmos w=1u l=0.5u
XSP6D VSS    OFFS6 E6 VDD sg13_hv_pmos w=1u l=0.5u
XSN5B SINK   OFFS5 D5 VSS sg13_hv_nmos w=1u l=0.5u
XSN5D VDD    OB5   D5 VSS sg13_hv_nmos w=1u l=0.5u
XSP5B SOURCE OB5   E5 VDD sg13_hv_pmos w=1u l=0.5u
XSP5D VSS    OFFS5 E5 VDD sg13_hv_pmos w=1u l=0.5u
XSN4B SINK   OFFS4 D4 VSS sg13_hv_nmos w=1u l=0.5u
XSN4D VDD    OB4   D4 VSS sg13_hv_nmos w=1u l=0.5u
XSP4B SOURCE OB4   E4 VDD sg13_hv_pmos w=1u l=0.5u
XSP4D VSS    OFFS4 E4 VDD sg13_hv_pmos w=1u l=0.5u
XSN3B SINK   OFFS3 D3 VSS sg13_hv_nmos w=1u l=0.5u
XSN3D VDD    OB3   D3 VSS sg13_hv_nmos w=1u l=0.5u
XSP3B SOURCE OB3   E3 VDD sg13_hv_pmos w=1u l=0.5u
XSP3D VSS    OFFS3 E3 VDD sg13_hv_pmos w=1u l=0.5u
XSN2B SINK   OFFS2 D2 VSS sg13_hv_nmos w=1u l=0.5u
XSN2D VDD    OB2   D2 VSS sg13_hv_nmos w=1u l=0.5u
XSP2B SOURCE OB2   E2 VDD sg13_hv_pmos w=1u l=0.5u
XSP2D VSS    OFFS2 E2 VDD sg13_hv_pmos w=1u l=0.5u
XSN1B SINK   OFFS1 D1 VSS sg13_hv_nmos w=1u l=0.5u
XSN1D VDD    OB1   D1 VSS sg13_hv_nmos w=1u l=0.5u
XSP1B SOURCE OB1   E1 VDD sg13_hv_pmos w=1u l=0.5u
XSP1D VSS    OFFS1 E1 VDD sg13_hv_pmos w=1u l=0.5u
XSN0B SINK   OFFS0 D0 VSS sg13_hv_nmos w=1u l=0.5u
XSN0D VDD    OB0   D0 VSS sg13_hv_nmos w=1u l=0.5u
XSP0B SOURCE OB0   E0 VDD sg13_hv_pmos w=1u l=0.5u
XSP0D VSS    OFFS0 E0 VDD sg13_hv_pmos w=1u l=0.5u

* sign steering, OFFS7 high sends SOURCE to ISEL (negative offset)
* The idle side is tied to its rail by a switch of the other type. With no
* leg steered to it (OFFS 0, OFFS 128) it carries no current, and a
* same-type switch left it drifting in weak inversion for milliseconds.
XSLN  ISEL   OB7   SINK   VSS sg13_hv_nmos w=1u l=0.5u
XSLND SINK   OB7   VDD    VDD sg13_hv_pmos w=1u l=0.5u
XSLP  ISEL   OB7   SOURCE VDD sg13_hv_pmos w=1u l=0.5u
XSLPD SOURCE OB7   VSS    VSS sg13_hv_nmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
XRL   OUT VSS VSS rppd w=1e-6 l=194.3e-6

* wire loads
CWIN  ISEL VSS 20f
CWCP  VCP  VSS 10f
CWOUT OUT  VSS 20f

.ends output_mirror
