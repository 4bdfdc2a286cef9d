* ----------------------------------------------------------------
* fes_rrl.spice   ripple-reduction loop integrator
* ----------------------------------------------------------------

.subckt fes_rrl VDD VSS OUTP OUTN CRP CRN VBP VBN P1 P1B P2 P2B RRLEN PD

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
* difference. At 0.3 V the NMOS half carries it alone at ss_cold and
* 1.08 V, with about 20 kohm against the 0.2 ps of Cs.

* inner plates on REF while not integrating
XMN_HP  XP  enb  REF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_HP  XP  en   REF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_HN  XN  enb  REF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_HN  XN  en   REF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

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

* Reset, each Cint shorted and CRP shorted to CRN. The CMFB then sets
* inputs and outputs alike to REF. Tying the inputs to REF instead
* coupled the output CM back into REF through Cint, and the CM loop
* rang for tens of us after the bias start.
XMN_RP  SUMP rst  CRP  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RP  SUMP rstb CRP  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_RN  SUMN rst  CRN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RN  SUMN rstb CRN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_RO  CRP  rst  CRN  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_RO  CRP  rstb CRN  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------
* Gm3 and Cint
* ----------------------------------------------------------------
* Two stages. Each chopper edge moves Cs between SUMP and SUMN, so the
* integrator leaks by 2 Cs/Cint of their difference an edge, and the
* ripple settles where it equals CRP-CRN over Gm3's gain. One stage
* with the resistive CM sense gave a gain of 17 and 12 mV of ripple
* left at full correction. Two stages give several thousand.

* first-stage tail, I0/2
XMT3A TAIL3X VBP VDD    VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3B TAIL3  VBP TAIL3X VDD sg13_lv_pmos w=2u l=2u ng=1

* input pair, 100 um2 each for a Vos3 sigma near 0.2 mV
XM3P  D3P SUMP TAIL3 VDD sg13_lv_pmos w=20u l=5u ng=2
XM3N  D3N SUMN TAIL3 VDD sg13_lv_pmos w=20u l=5u ng=2

* first-stage loads on the CMFB gate CMG
* Long devices keep gm well under the pair's, so their mismatch adds
* little to Vos3.
XML3P D3P CMG VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XML3N D3N CMG VSS VSS sg13_lv_nmos w=1u l=10u ng=1

* second stage, CRP driven from D3N so that charge into SUMP lowers CRP
XM4P  CRP D3N VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM4N  CRN D3P VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* second-stage sources, I0/4 a side from four units in series
XMS4P1 SP4A VBP VDD  VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4P2 SP4B VBP SP4A VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4P3 SP4C VBP SP4B VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4P4 CRP  VBP SP4C VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N1 SN4A VBP VDD  VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N2 SN4B VBP SN4A VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N3 SN4C VBP SN4B VDD sg13_lv_pmos w=2u l=2u ng=1
XMS4N4 CRN  VBP SN4C VDD sg13_lv_pmos w=2u l=2u ng=1

* Miller compensation with nulling resistor
XRZP  D3N ZP  VSS rppd w=0.5u l=577u
XRZN  D3P ZN  VSS rppd w=0.5u l=577u
XCCP  ZP  CRP cap_cmim w=18u l=18u
XCCN  ZN  CRN cap_cmim w=18u l=18u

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

* error amplifier, I0/2 from two units in series
* A rise of CMS takes current from the CMG diode, the first-stage
* loads sink less, D3P and D3N rise and the second stage pulls CRP and
* CRN down.
XMET1 ETX   VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMET2 ETAIL VBP ETX VDD sg13_lv_pmos w=2u l=2u ng=1
XMEA  CMG   CMS ETAIL VDD sg13_lv_pmos w=2u l=2u ng=1
XMEB  EDUM  REF ETAIL VDD sg13_lv_pmos w=2u l=2u ng=1
* diodes, one load unit each
XMEG  CMG   CMG  VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XMED  EDUM  EDUM VSS VSS sg13_lv_nmos w=1u l=10u ng=1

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
XRR1  REF  RR1 VSS rppd w=0.5u l=403u
XRR2  RR1  RR2 VSS rppd w=0.5u l=403u
XRR3  RR2  RR3 VSS rppd w=0.5u l=403u
XRR4  RR3  RR4 VSS rppd w=0.5u l=403u
XRR5  RR4  RR5 VSS rppd w=0.5u l=403u
XRR6  RR5  VSS VSS rppd w=0.5u l=403u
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
CWCG  CMG   VSS 3f
CWDP  D3P   VSS 3f
CWDN  D3N   VSS 3f
CWRF  REF   VSS 5f

.ends fes_rrl
