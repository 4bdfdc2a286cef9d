* ----------------------------------------------------------------
* fes_rrl.spice   ripple-reduction loop integrator
* ----------------------------------------------------------------

.subckt fes_rrl VDD VSS OUTP OUTN CRPO CRNO VBP VBN P1 P1B P2 P2B RRLEN PD

* ----------------------------------------------------------------
* Control
* ----------------------------------------------------------------

* RRLEN complement
XMN_RLB   rrlenb RRLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RLB   rrlenb RRLEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Reset latch. PD sets it and the first RRLEN rise clears it, so the
* integrator stays in reset after PD falls until the reference and Gm3
* have started. Releasing at the PD fall itself would leave the Gm3
* inputs on a reference that is still near VSS.
* held = NOR(RRLEN, free), free = NOR(PD, held)
XMP_H1    held_x RRLEN VDD    VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_H2    held   free  held_x VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_H1    held   RRLEN VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_H2    held   free  VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_F1    free_x PD    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_F2    free   held  free_x VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_F1    free   PD    VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_F2    free   held  VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reset and its complement
XMN_RST   rst    free  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RST   rst    free  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_RSTB  rstb   rst   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RSTB  rstb   rst   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* integrate enable, EN = NOR(rrlenb, rst)
XMP_EN1   en_x   rrlenb VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_EN2   en     rst    en_x VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_EN1   en     rrlenb VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_EN2   en     rst    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_ENB   enb    en     VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ENB   enb    en     VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------
* Sense capacitors Cs
* ----------------------------------------------------------------
* Four 46 fF units a side, bottom plate on the OTA output. The units
* are kept separate because the range switch reuses them.
XCSP1  XP OUTP cap_cmim w=5.5u l=5.5u
XCSP2  XP OUTP cap_cmim w=5.5u l=5.5u
XCSP3  XP OUTP cap_cmim w=5.5u l=5.5u
XCSP4  XP OUTP cap_cmim w=5.5u l=5.5u
XCSN1  XN OUTN cap_cmim w=5.5u l=5.5u
XCSN2  XN OUTN cap_cmim w=5.5u l=5.5u
XCSN3  XN OUTN cap_cmim w=5.5u l=5.5u
XCSN4  XN OUTN cap_cmim w=5.5u l=5.5u

* ----------------------------------------------------------------
* Switches
* ----------------------------------------------------------------
* Every switch is a transmission gate of the same minimum size, so the
* charge each edge injects is alike on both sides and cancels in the
* difference. At ss_cold and 1.08 V the NMOS half carries the current
* alone, 13 kohm at 0.3 V and 38 kohm at 0.4 V, against 0.2 pF of Cs.

* inner plates on VBN while not integrating
* VBN is the level of Gm3's inputs in reset, so RRLEN's rise moves no
* common-mode charge. Plates held on REF, the CMFB's reference at
* 1.3 Mohm, coupled the output common mode into CRP and CRN and through
* Gm4 back to D1, and the OTA's CM margin fell from 56 to 42 deg at ff_hot.
XMN_HP  XP  enb  VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_HP  XP  en   VBN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_HN  XN  enb  VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_HN  XN  en   VBN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* CHr, straight in P1 and crossed in P2
XMN_CA  XP  P1   YP  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_CA  XP  P1B  YP  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_CB  XN  P1   YN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_CB  XN  P1B  YN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_CC  XP  P2   YN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_CC  XP  P2B  YN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_CD  XN  P2   YP  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_CD  XN  P2B  YP  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* input enable
XMN_EP  YP  en   SUMP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_EP  YP  enb  SUMP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_EN  YN  en   SUMN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_EN  YN  enb  SUMN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Reset, Gm3 inputs on VBN and CRP shorted to CRN. VBN sits within the
* pair's input range at every corner and lies outside the CM loop.
* Inputs tied to REF coupled the output CM back into the CMFB reference
* through Cint, and the CM loop rang for tens of us after the bias
* start. Inputs shorted to the outputs allowed a second operating point
* at ss_cold with the outputs high and the pair's tail starved.
XMN_RP  SUMP rst  VBN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RP  SUMP rstb VBN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_RN  SUMN rst  VBN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RN  SUMN rstb VBN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_RO  CRP  rst  CRN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RO  CRP  rstb CRN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------
* Gm3 and Cint
* ----------------------------------------------------------------
* Two stages, because each chopper edge moves Cs between SUMP and SUMN
* and so leaks 2 Cs/Cint of their difference. The ripple settles where
* it equals CRP-CRN over Gm3's gain, which must stay in the thousands.
* A single stage loaded by the CM sense had a gain of 17.

* first-stage tail, I0/4 fixed and a CMFB trim of about I0/4
* The CMFB acts on the tail, where the mismatch of its devices is
* common mode and adds nothing to Vos3.
XMT3A TAIL3A VBP VDD    VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3B TAIL3B VBP TAIL3A VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3C TAIL3C VBP TAIL3B VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3D TAIL3  VBP TAIL3C VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3E TAIL3  CTP VDD    VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3F TAIL3  CTP VDD    VDD sg13_lv_pmos w=2u l=2u ng=1

* input pair, 300 um2 each for 0.18 mV of Vos3 sigma from the pair
XM3P  D3P SUMP TAIL3 VDD sg13_lv_pmos w=60u l=5u ng=6
XM3N  D3N SUMN TAIL3 VDD sg13_lv_pmos w=60u l=5u ng=6

* First-stage loads, fixed copies of LB. Long, wide and degenerated,
* so their gm stays near a third of the pair's on 160 um2. Small loads
* on the CMFB gate made Vos3 sigma 1 mV.
XML3P D3P LB  SLP VSS sg13_lv_nmos w=4u l=40u ng=1
XRL3P SLP VSS VSS rppd w=0.5u l=192u
XML3N D3N LB  SLN VSS sg13_lv_nmos w=4u l=40u ng=1
XRL3N SLN VSS VSS rppd w=0.5u l=192u

* load bias, I0/4 into a replica load
XMLB1 LBA VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMLB2 LBB VBP LBA VDD sg13_lv_pmos w=2u l=2u ng=1
XMLB3 LBC VBP LBB VDD sg13_lv_pmos w=2u l=2u ng=1
XMLB4 LB  VBP LBC VDD sg13_lv_pmos w=2u l=2u ng=1
XMLBD LB  LB  SLB VSS sg13_lv_nmos w=4u l=40u ng=1
XRLB  SLB VSS VSS rppd w=0.5u l=192u

* second stage, CRP driven from D3N so that charge into SUMP lowers CRP
* 1u/4u holds D3 near 0.27 V, the headroom that the loads need.
XM4P  CRP D3N VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM4N  CRN D3P VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* second-stage sources, I0/4 a side from four units in series
XMS4P1 SP4A VBP VDD  VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4P2 SP4B VBP SP4A VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4P3 SP4C VBP SP4B VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4P4 CRP  VBP SP4C VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N1 SN4A VBP VDD  VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N2 SN4B VBP SN4A VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N3 SN4C VBP SN4B VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N4 CRN  VBP SN4C VDD sg13_lv_pmos w=2u l=2u ng=1

* Miller compensation, sized for the CM loop, which it also sets
XRZP  D3N ZP  VSS rppd w=0.5u l=577u
XRZN  D3P ZN  VSS rppd w=0.5u l=577u
XCCP  ZP  CRP cap_cmim w=28.2u l=28.2u
XCCN  ZN  CRN cap_cmim w=28.2u l=28.2u

* Cint, 0.85 pF a side for Cs/Cint of 0.22, bottom plate on the output
XCIP  SUMP CRP cap_cmim w=23.7u l=23.7u
XCIN  SUMN CRN cap_cmim w=23.7u l=23.7u

* ----------------------------------------------------------------
* CMFB
* ----------------------------------------------------------------

* sense, 2 Mohm a side
XRSP1  CRP   SP1   VSS rppd w=0.5u l=384u
XRSP2  SP1   SP2   VSS rppd w=0.5u l=384u
XRSP3  SP2   SP3   VSS rppd w=0.5u l=384u
XRSP4  SP3   SP4   VSS rppd w=0.5u l=384u
XRSP5  SP4   SP5   VSS rppd w=0.5u l=384u
XRSP6  SP5   SP6   VSS rppd w=0.5u l=384u
XRSP7  SP6   SP7   VSS rppd w=0.5u l=384u
XRSP8  SP7   SP8   VSS rppd w=0.5u l=384u
XRSP9  SP8   SP9   VSS rppd w=0.5u l=384u
XRSP10 SP9   CMS   VSS rppd w=0.5u l=384u
XRSN1  CRN   SN1   VSS rppd w=0.5u l=384u
XRSN2  SN1   SN2   VSS rppd w=0.5u l=384u
XRSN3  SN2   SN3   VSS rppd w=0.5u l=384u
XRSN4  SN3   SN4   VSS rppd w=0.5u l=384u
XRSN5  SN4   SN5   VSS rppd w=0.5u l=384u
XRSN6  SN5   SN6   VSS rppd w=0.5u l=384u
XRSN7  SN6   SN7   VSS rppd w=0.5u l=384u
XRSN8  SN7   SN8   VSS rppd w=0.5u l=384u
XRSN9  SN8   SN9   VSS rppd w=0.5u l=384u
XRSN10 SN9   CMS   VSS rppd w=0.5u l=384u

* feedforward across the sense strings
XCFP  CMS CRP cap_cmim w=14u l=14u
XCFN  CMS CRN cap_cmim w=14u l=14u

* error amplifier, I0/4 from four units in series
* A rise of CMS sends more current to EG, CTP falls and the tail trim
* grows, D3P and D3N rise and the second stage pulls CRP and CRN down.
XMET1 ETA   VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMET2 ETB   VBP ETA VDD sg13_lv_pmos w=2u l=2u ng=1
XMET3 ETC   VBP ETB VDD sg13_lv_pmos w=2u l=2u ng=1
XMET4 ETAIL VBP ETC VDD sg13_lv_pmos w=2u l=2u ng=1
XMEA  EDUM  CMS ETAIL VDD sg13_lv_pmos w=2u l=2u ng=1
XMEB  EG    REF ETAIL VDD sg13_lv_pmos w=2u l=2u ng=1
XMED  EDUM  EDUM VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XMEG  EG    EG   VSS VSS sg13_lv_nmos w=1u l=10u ng=1

* trim gate, the EG current into a PMOS unit that the two trim units copy
XMEM  CTP   EG   VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XMCT  CTP   CTP  VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* ----------------------------------------------------------------
* Reference REF
* ----------------------------------------------------------------
* I0/4 from four units in series into 1.26 Mohm, so REF is a multiple
* of the bias block's V(R), PTAT, 0.30 V at tt. The corners spread it
* from 0.23 V to 0.39 V, and its value is centred in the 0.22 V to
* 0.40 V that Gm4 accepts.
XMR1  RX1 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMR2  RX2 VBP RX1 VDD sg13_lv_pmos w=2u l=2u ng=1
XMR3  RX3 VBP RX2 VDD sg13_lv_pmos w=2u l=2u ng=1
XMR4  REF VBP RX3 VDD sg13_lv_pmos w=2u l=2u ng=1
XRR1  REF  RR1 VSS rppd w=0.5u l=415u
XRR2  RR1  RR2 VSS rppd w=0.5u l=415u
XRR3  RR2  RR3 VSS rppd w=0.5u l=415u
XRR4  RR3  RR4 VSS rppd w=0.5u l=415u
XRR5  RR4  RR5 VSS rppd w=0.5u l=415u
XRR6  RR5  VSS VSS rppd w=0.5u l=415u
XCREF REF  VSS cap_cmim w=18u l=18u

* ----------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------
CWOP  OUTP  VSS 15f
CWON  OUTN  VSS 15f
CWXP  XP    VSS 3f
CWXN  XN    VSS 3f
CWYP  YP    VSS 2f
CWYN  YN    VSS 2f
CWSP  SUMP  VSS 5f
CWSN  SUMN  VSS 5f
CWCP  CRP   VSS 60f
CWCN  CRN   VSS 60f
CWCM  CMS   VSS 5f
CWEG  EG    VSS 3f
CWCT  CTP   VSS 3f
CWLB  LB    VSS 3f
CWDP  D3P   VSS 3f
CWDN  D3N   VSS 3f
CWRF  REF   VSS 5f

* ----------------------------------------------------------------
* Output filter to Gm4
* ----------------------------------------------------------------
* The chopper-edge step passes Cs every edge, so CRP-CRN carries a few mV
* at the chopper frequency in step with the phases. Gm4 and CHmid turned
* that into a DC shift of about 1 % at full scale, which appeared when
* RRLEN rose and held the wake-up past 50 us. 1 Mohm a side into 2.5 pF
* across the outputs puts a 32 kHz pole there, against a loop crossover
* near 16 kHz.
XRFP  CRP CRPO VSS rppd w=0.5u l=1920u
XRFN  CRN CRNO VSS rppd w=0.5u l=1920u
XCFO  CRPO CRNO cap_cmim w=41u l=41u

.ends fes_rrl
