* ----------------------------------------------------------------
* fes_bias.spice   weak-inversion constant-gm bias reference
* ----------------------------------------------------------------
*
* Self-biased subthreshold reference of Analog Building Blocks Operating in
* the Subthreshold Region, section 9.2. T1 and T3 are in weak inversion with
* their bulks at VSS, T3 is eight times T1 and the PMOS mirror is 1:1, so
* V(R) = UT ln 8 ideally and I0 is PTAT. The remaining drain mismatch of T2
* and T4 and the small inversion of T1 raise V(R) to about 60 mV at tt, so R
* is 59 kohm for I0 = 1 uA.

.subckt fes_bias VDD VSS PD VBP VBN VCMI ITST

* ----------------------------------------------------------------
* power-down logic
* ----------------------------------------------------------------
XMPI  PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNI  PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------
* reference core
* ----------------------------------------------------------------
* PMOS mirror T2/T4, unit devices so that VBP is the unit bias directly
XT2   VA  VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XT4   VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* T1 at W/L 24 keeps the inversion coefficient under 0.1 at every corner
XT1   VN  VN  VSS VSS sg13_lv_nmos w=48u l=2u ng=4

* T3, eight repeated copies of T1
XT3A  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3B  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3C  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3D  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3E  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3F  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3G  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4
XT3H  VD3 VN  VR  VSS sg13_lv_nmos w=48u l=2u ng=4

* Drain matching. The l=2u NMOS show strong drain-induced barrier lowering in
* weak inversion, which nearly doubled the effective K with T3 at 0.6 V and T1
* at 0.17 V. T1C/T3C repeat the 1:8 ratio, so V(VD3) = V(VN) + V(VR) and T1
* and T3 see the same drain-source voltage.
XT1C  VA  VA  VN  VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CA VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CB VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CC VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CD VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CE VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CF VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CG VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1
XT3CH VBP VA  VD3 VSS sg13_lv_nmos w=10u l=2u ng=1

* R, two unit segments (about 60 kohm)
XR1   VR  VRM VSS rppd w=0.5u l=58u
XR2   VRM VRB VSS rppd w=0.5u l=58u

* The clamp holds VBP at VDD in power-down, which left the eight T3 and T3C
* copies leaking about 450 nA at ff_hot. MRS opens the foot of R instead.
* Its 0.1 kohm or so is under 0.2 % of R.
XMRS  VRB PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* ----------------------------------------------------------------
* start-up
* ----------------------------------------------------------------
* SENSE is pulled low by PD and held low by MNSL while KICK is high. The sense
* copy lifts it once MSK has forced current into T4, and the NOR then drops
* KICK, so the leg latches off and draws only leakage in normal operation.
* The latch is cleared only by PD or a supply ramp.
XMPS  SENSE VBP VDD   VDD sg13_lv_pmos w=2u    l=2u    ng=1
XMNSL SENSE KICK VSS  VSS sg13_lv_nmos w=0.15u l=10u   ng=1
XMNSR SENSE PD  VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1

* KICK = NOR(SENSE, PD)
XMPK1 KICKP SENSE VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPK2 KICK  PD    KICKP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNK1 KICK  SENSE VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNK2 KICK  PD    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* injection into the T4 diode, a few uA
XMSK  VBP KICK VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* ----------------------------------------------------------------
* VBN branch
* ----------------------------------------------------------------
XMP5  VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN5  VBN VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* ----------------------------------------------------------------
* VCMI reference and follower
* ----------------------------------------------------------------
* I0 into a replica of the follower over RCM (ten segments, 5 R), so VCMI is
* 5 V(R), about 0.3 V and PTAT
XMP6  VG  VBP VDD VDD sg13_lv_pmos w=2u  l=2u ng=1
XMN6A VG  VG  VCM VSS sg13_lv_nmos w=10u l=2u ng=1
XMN6B VG  VG  VCM VSS sg13_lv_nmos w=10u l=2u ng=1
XRC1  VCM  VC1  VSS rppd w=0.5u l=58u
XRC2  VC1  VC2  VSS rppd w=0.5u l=58u
XRC3  VC2  VC3  VSS rppd w=0.5u l=58u
XRC4  VC3  VC4  VSS rppd w=0.5u l=58u
XRC5  VC4  VC5  VSS rppd w=0.5u l=58u
XRC6  VC5  VC6  VSS rppd w=0.5u l=58u
XRC7  VC6  VC7  VSS rppd w=0.5u l=58u
XRC8  VC7  VC8  VSS rppd w=0.5u l=58u
XRC9  VC8  VC9  VSS rppd w=0.5u l=58u
XRC10 VC9  VSS  VSS rppd w=0.5u l=58u

* follower at 1.5 I0, same current density as the replica
XMN7A VFD VG  VCMI VSS sg13_lv_nmos w=10u l=2u ng=1
XMN7B VFD VG  VCMI VSS sg13_lv_nmos w=10u l=2u ng=1
XMN7C VFD VG  VCMI VSS sg13_lv_nmos w=10u l=2u ng=1
XMN8  VCMI VBN VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1

* ----------------------------------------------------------------
* test copy, I0/4
* ----------------------------------------------------------------
* A unit copy of I0 is split four ways by matched devices with their gates
* at VSS, and one quarter goes to ITST. A stack of four units read 2 % low
* at ss_cold, because its inner devices run at almost no drain voltage,
* where the halo pockets at both of their ends raise the threshold. The
* splitters are narrow and long so that their source sits near 0.6 V: the
* copy then sees a drain voltage close to the diode T4's, and the ITST
* quarter stays saturated under 0.3 V of tester load at 85 C.
XMT0  ITS  VBP VDD VDD sg13_lv_pmos w=2u   l=2u ng=1
XMT1  ITST VSS ITS VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMT2  VSS  VSS ITS VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMT3  VSS  VSS ITS VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMT4  VSS  VSS ITS VDD sg13_lv_pmos w=0.5u l=4u ng=1

* ----------------------------------------------------------------
* power-down clamps
* ----------------------------------------------------------------
XMCP  VBP  PDB VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMCA  VA   PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCN  VN   PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCB  VBN  PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCG  VG   PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCV  VCMI PD  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* The follower leaks about 6 nA a device at zero gate-source voltage, so its
* drain is opened in power-down as well.
XMSF  VFD  PD  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* ----------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------
CWVBP VBP   VSS 20f
CWVBN VBN   VSS 10f
CWVN  VN    VSS 5f
CWVA  VA    VSS 3f
CWVG  VG    VSS 3f
CWSN  SENSE VSS 2f
CWKK  KICK  VSS 2f

.ends fes_bias
