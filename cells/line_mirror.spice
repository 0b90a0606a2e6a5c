* ============================================================================
* line_mirror.spice   Shared references and the cold and hot lines
* ============================================================================
* Junction areas are left at as=0, so the kit model computes them from w and ng.
* A leg of N units is one device of N fingers (w = N times the unit width,
* ng = N). Copies made with m= share one mismatch draw of a single unit, while
* fingers give the mismatch of the whole gate area.
*
* Unit devices (width per finger, length):
*   main NMOS   0.9u 44u   U_P = I_P/16, 40 um2 for the segment step
*   main PMOS   1.4u 25u   U_V = I_V/32, 35 um2
*   fine NMOS   1u   20u   u_V = I_V/512
*   fine PMOS   1u   20u   u_P = I_P/256
* Every cascode has as many fingers as its leg, so reference and legs run at
* one current density and one drain voltage.

.subckt line_mirror VDD VSS EN ENB IP_LIN IV_LIN COLD HOT CASC_P FINE_P FINE_PC FINE_V FINE_VC

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XMENP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMENN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* power-down clamps
XMOFF1 IP_LIN  ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOFF2 CASC_N  ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOFF3 FINE_V  ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOFF4 FINE_VC ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOFF5 bias_ng ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMOFF6 IV_LIN  EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XMOFF7 CASC_P  EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XMOFF8 FINE_P  EN  VDD VDD sg13_hv_pmos w=1u l=0.5u
XMOFF9 FINE_PC EN  VDD VDD sg13_hv_pmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* Both bias diodes run on I_V copies, which hold the main drain voltages
* nearly flat over temperature. The copies have no cascodes, so the biases
* cannot latch off.
XMBN1 CASC_N  IV_LIN  VDD VDD sg13_hv_pmos w=2.8u l=25u ng=2
XMBN2 CASC_N  CASC_N  VSS VSS sg13_hv_nmos w=0.5u l=40u
XMBP1 bias_ng IV_LIN  VDD VDD sg13_hv_pmos w=1.4u l=25u
XMBP2 bias_ng bias_ng VSS VSS sg13_hv_nmos w=0.9u l=44u
XMBP3 CASC_P  bias_ng VSS VSS sg13_hv_nmos w=1.8u l=44u ng=2
XMBP4 CASC_P  CASC_P  VDD VDD sg13_hv_pmos w=0.7u l=32u

* ----------------------------------------------------------------------------
* Main references
* ----------------------------------------------------------------------------

* I_P reference, 16 units
XMRN1 nref   IP_LIN VSS    VSS sg13_hv_nmos w=14.4u l=44u ng=16
XMRN2 IP_LIN CASC_N nref   VSS sg13_hv_nmos w=32u l=4u ng=16

* I_V reference, 32 units
XMRP1 pref   IV_LIN VDD    VDD sg13_hv_pmos w=44.8u l=25u ng=32
XMRP2 IV_LIN CASC_P pref   VDD sg13_hv_pmos w=64u l=4u ng=32

* ----------------------------------------------------------------------------
* Fine references
* ----------------------------------------------------------------------------

* u_P, 8 U_P into a stacked PMOS diode of 128 units
* The reference current charges the gates of every fine P leg and their wiring
* at enable. With 4 units into 64 the drawn block's output took 22 us to
* settle at slow_cold and -40 C, and with 2 into 32 the schematic's over 20.
XMFP1 nfp     IP_LIN  VSS  VSS sg13_hv_nmos w=7.2u l=44u ng=8
XMFP2 FINE_PC CASC_N  nfp  VSS sg13_hv_nmos w=16u l=4u ng=8
XMFP3 FINE_P  FINE_P  VDD    VDD sg13_hv_pmos w=128u l=20u ng=128
XMFP4 FINE_PC FINE_PC FINE_P VDD sg13_hv_pmos w=128u l=4u ng=128

* u_V, 4 U_V into a stacked NMOS diode of 64 units
XMFV1 pfv     IV_LIN  VDD  VDD sg13_hv_pmos w=5.6u l=25u ng=4
XMFV2 FINE_VC CASC_P  pfv  VDD sg13_hv_pmos w=8u l=4u ng=4
XMFV3 FINE_V  FINE_V  VSS    VSS sg13_hv_nmos w=64u l=20u ng=64
XMFV4 FINE_VC FINE_VC FINE_V VSS sg13_hv_nmos w=64u l=4u ng=64

* ----------------------------------------------------------------------------
* Start-up kicks
* ----------------------------------------------------------------------------
* The comparator must never see the u_P side before the u_V side. At -40 C
* a P side that led by 1 us kept SEL on the hot line until 17 us after EN
* or to the end of the record (enable bench, slow_cold, schematic), so the
* u_P boost is only armed by current in the u_V diode.

* u_V kick
* Pulls FINE_V and FINE_VC up until the diode carries I_P/16, about a
* quarter of its final current. The pull-down is 4 U_P, which rises with
* the core, so the kick does not wait for CASC_P.
XMKVOFF kick_v  EN      VDD    VDD sg13_hv_pmos w=1u    l=0.5u
XMKVDN  kick_v  IP_LIN  VSS    VSS sg13_hv_nmos w=1u    l=12u
XMKV    FINE_V  kick_v  VDD    VDD sg13_hv_pmos w=1u    l=8u
XMKVC   FINE_VC kick_v  VDD    VDD sg13_hv_pmos w=1u    l=8u
XMKVS   sense_v FINE_V  VSS    VSS sg13_hv_nmos w=2u    l=5u
XMKVSD  sense_v sense_v VDD    VDD sg13_hv_pmos w=1u    l=8u
XMKVD   kick_v  sense_v VDD    VDD sg13_hv_pmos w=8u    l=2u

* u_P boost
* A switched copy of about 16 U_P adds to the reference feed while the u_P
* diode carries less than half the u_V diode current, compared by short
* copies of both on sense_p. sense_p rests at VDD, so the boost starts only
* once FINE_V carries current. The u_V sink halves at release, which keeps
* the loop from settling at its threshold, where the transient stalled. A
* kick that pulled FINE_P to the rail released about 1 us late and took
* FINE_PC to 0.2 V.
XMKPR   sense_p EN      VDD    VDD sg13_hv_pmos w=1u    l=0.5u
XMKPS   sense_p FINE_P  VDD    VDD sg13_hv_pmos w=32u   l=5u  ng=4
XMKPT   sense_p FINE_V  VSS    VSS sg13_hv_nmos w=4u    l=5u
XMKPH1  nph     FINE_V  VSS    VSS sg13_hv_nmos w=4u    l=5u
XMKPH2  sense_p kick_p  nph    VSS sg13_hv_nmos w=1u    l=0.5u
XMKPN1  kick_p  sense_p VSS    VSS sg13_hv_nmos w=1u    l=2u
XMKPN2  kick_p  ENB     VSS    VSS sg13_hv_nmos w=1u    l=0.5u
XMKPP1  kick_x  ENB     VDD    VDD sg13_hv_pmos w=1u    l=0.5u
XMKPP2  kick_p  sense_p kick_x VDD sg13_hv_pmos w=1u    l=2u
XMKPK   VSS     kick_p  VSS    VSS sg13_hv_nmos w=4u    l=4u
XMKB1   nfb     IP_LIN  VSS    VSS sg13_hv_nmos w=1.3u  l=4u
XMKB2   FINE_PC kick_p  nfb    VSS sg13_hv_nmos w=2u    l=2u

* ----------------------------------------------------------------------------
* Cold line
* ----------------------------------------------------------------------------

XMCN1 ncn  IP_LIN  VSS  VSS sg13_hv_nmos w={0.9e-6*lin_beta_main} l=44u ng={lin_beta_main}
XMCN2 COLD CASC_N  ncn  VSS sg13_hv_nmos w={2e-6*lin_beta_main} l=4u ng={lin_beta_main}
XMCP1 pcp  IV_LIN  VDD  VDD sg13_hv_pmos w={1.4e-6*lin_a_main} l=25u ng={lin_a_main}
XMCP2 COLD CASC_P  pcp  VDD sg13_hv_pmos w={2e-6*lin_a_main} l=4u ng={lin_a_main}
XMCF1 pcf  FINE_P  VDD  VDD sg13_hv_pmos w={1e-6*lin_cold_fp} l=20u ng={lin_cold_fp}
XMCF2 COLD FINE_PC pcf  VDD sg13_hv_pmos w={1e-6*lin_cold_fp} l=4u ng={lin_cold_fp}
XMCF3 ncf  FINE_V  VSS  VSS sg13_hv_nmos w={1e-6*lin_cold_fv} l=20u ng={lin_cold_fv}
XMCF4 COLD FINE_VC ncf  VSS sg13_hv_nmos w={1e-6*lin_cold_fv} l=4u ng={lin_cold_fv}

* ----------------------------------------------------------------------------
* Hot line
* ----------------------------------------------------------------------------

XMHN1 nhn  IP_LIN  VSS  VSS sg13_hv_nmos w={0.9e-6*lin_beta_main} l=44u ng={lin_beta_main}
XMHN2 HOT  CASC_N  nhn  VSS sg13_hv_nmos w={2e-6*lin_beta_main} l=4u ng={lin_beta_main}
XMHP1 php  IV_LIN  VDD  VDD sg13_hv_pmos w={1.4e-6*lin_a_main} l=25u ng={lin_a_main}
XMHP2 HOT  CASC_P  php  VDD sg13_hv_pmos w={2e-6*lin_a_main} l=4u ng={lin_a_main}
XMHF1 phf  FINE_P  VDD  VDD sg13_hv_pmos w={1e-6*lin_hot_fp} l=20u ng={lin_hot_fp}
XMHF2 HOT  FINE_PC phf  VDD sg13_hv_pmos w={1e-6*lin_hot_fp} l=4u ng={lin_hot_fp}
XMHF3 nhf  FINE_V  VSS  VSS sg13_hv_nmos w={1e-6*lin_hot_fv} l=20u ng={lin_hot_fv}
XMHF4 HOT  FINE_VC nhf  VSS sg13_hv_nmos w={1e-6*lin_hot_fv} l=4u ng={lin_hot_fv}

.ends line_mirror
