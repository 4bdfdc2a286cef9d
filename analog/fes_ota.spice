* ----------------------------------------------------------------
* fes_ota.spice   two-stage chopped Miller OTA with CMFB
* ----------------------------------------------------------------

.subckt fes_ota VDD VSS INP INN OUTP OUTN SENP SENN VBP VBN P1 P1B P2 P2B PD CRP CRN

* ----------------------------------------------------------------
* First stage
* ----------------------------------------------------------------

* tail, 16 x I0
XMT1  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT2  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT3  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT4  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT5  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT6  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT7  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT8  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT9  TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT10 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT11 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT12 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT13 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT14 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT15 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMT16 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* input pair
* W/L of 300 keeps the pair below an inversion coefficient of 0.1 at
* ss_cold, where it is highest. The bulk sits at VDD so that body effect
* lifts TAIL and leaves the pair about 0.25 V of drain headroom above the
* second-stage gate level, which its output resistance needs.
XM1   D1P INP TAIL VDD sg13_lv_pmos w=600u l=1u ng=60
XM2   D1N INN TAIL VDD sg13_lv_pmos w=600u l=1u ng=60

* Cgd neutralisation
* CHmid flips D1P and D1N by twice Vout/A2 at every edge, and the pair's
* gate-drain capacitance (about 0.2 pF) pumps that charge into the
* summing nodes in step with the signal, which read 5 % of gain low.
* Off devices with source and drain together cross-couple the same
* charge back. 200u covers the overlap and the intrinsic part.
XMNP  D1N INP D1N VDD sg13_lv_pmos w=400u l=1u ng=40
XMNN  D1P INN D1P VDD sg13_lv_pmos w=400u l=1u ng=40

* loads, driven whole by the CMFB
* The long lower device sets the current and its match. The wide upper
* device shares its gate and cascodes it, lifting the output resistance
* with no bias of its own.
XMLP  SLP LOADB VSS VSS sg13_lv_nmos w=9.6u l=4.8u ng=16
XMCP  D1P LOADA SLP VSS sg13_lv_nmos w=32u l=2u ng=16
XMLN  SLN LOADB VSS VSS sg13_lv_nmos w=9.6u l=4.8u ng=16
XMCN  D1N LOADA SLN VSS sg13_lv_nmos w=32u l=2u ng=16

* ----------------------------------------------------------------
* Gm4, ripple-reduction input on the first-stage outputs
* ----------------------------------------------------------------

* tail, one I0, off with VBP in power-down
XM4T  TAIL4 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* The degeneration sets gm4 to 1/70 of gm1 at tt. gm1 is a size ratio
* over the reference's rppd and 1/gm4 is mostly this rppd, so the ratio
* holds over corners. The pair takes the input pair's 10 um finger with
* its bulk on VDD, which gives the lowest slope factor and so the widest
* linear range for one I0.
XR4P  TAIL4 S4P VSS rppd w=0.5u l=364u
XR4N  TAIL4 S4N VSS rppd w=0.5u l=364u
XM4P  D1P CRP S4P VDD sg13_lv_pmos w=20u l=1u ng=2
XM4N  D1N CRN S4N VDD sg13_lv_pmos w=20u l=1u ng=2

* Gm4's tail current leaves through the loads' cascode sources, so the
* lower loads and their CMFB replica carry the pair's current alone.
* Taken at D1 by the loads, it cost 0.1 V of differential swing at
* ss_hot. A quarter of the VBN unit's W/L gives I0/2 a side.
XK4P  SLP VBN VSS VSS sg13_lv_nmos w=2u l=8u ng=1
XK4N  SLN VBN VSS VSS sg13_lv_nmos w=2u l=8u ng=1

* ----------------------------------------------------------------
* CHmid, straight in P1 and crossed in P2
* ----------------------------------------------------------------

XSAN  D1P P1  G2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSAP  D1P P1B G2P VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSBN  D1N P1  G2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSBP  D1N P1B G2N VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSCN  D1P P2  G2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSCP  D1P P2B G2N VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSDN  D1N P2  G2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSDP  D1N P2B G2P VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------

* common source, sized so its gate level tracks the load's
* L = 8u doubles A2 over 4u at the same gate level, which halves the
* first-stage swing that CHmid flips.
XM3P  OUTP G2P VSS VSS sg13_lv_nmos w=6u l=8u ng=2
XM3N  OUTN G2N VSS VSS sg13_lv_nmos w=6u l=8u ng=2

* sources, 4 x I0 a side
XMSP1 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSP2 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSP3 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSP4 OUTP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSN1 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSN2 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSN3 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMSN4 OUTN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* Miller compensation with nulling resistor
XRZP  G2P ZP VSS rppd w=0.5u l=192u
XRZN  G2N ZN VSS rppd w=0.5u l=192u
XCCP  ZP OUTP cap_cmim w=56.6u l=56.6u
XCCN  ZN OUTN cap_cmim w=56.6u l=56.6u

* ----------------------------------------------------------------
* CMFB
* ----------------------------------------------------------------

* sense, 2 Mohm a side
XRSP1  SENP  SP1   VSS rppd w=0.5u l=384u
XRSP2  SP1   SP2   VSS rppd w=0.5u l=384u
XRSP3  SP2   SP3   VSS rppd w=0.5u l=384u
XRSP4  SP3   SP4   VSS rppd w=0.5u l=384u
XRSP5  SP4   SP5   VSS rppd w=0.5u l=384u
XRSP6  SP5   SP6   VSS rppd w=0.5u l=384u
XRSP7  SP6   SP7   VSS rppd w=0.5u l=384u
XRSP8  SP7   SP8   VSS rppd w=0.5u l=384u
XRSP9  SP8   SP9   VSS rppd w=0.5u l=384u
XRSP10 SP9   CMS   VSS rppd w=0.5u l=384u
XRSN1  SENN  SN1   VSS rppd w=0.5u l=384u
XRSN2  SN1   SN2   VSS rppd w=0.5u l=384u
XRSN3  SN2   SN3   VSS rppd w=0.5u l=384u
XRSN4  SN3   SN4   VSS rppd w=0.5u l=384u
XRSN5  SN4   SN5   VSS rppd w=0.5u l=384u
XRSN6  SN5   SN6   VSS rppd w=0.5u l=384u
XRSN7  SN6   SN7   VSS rppd w=0.5u l=384u
XRSN8  SN7   SN8   VSS rppd w=0.5u l=384u
XRSN9  SN8   SN9   VSS rppd w=0.5u l=384u
XRSN10 SN9   CMS   VSS rppd w=0.5u l=384u

* Feedforward across the sense resistors keeps their distributed
* capacitance from adding a pole near the CM crossover.
XCSP  SENP CMS cap_cmim w=11.5u l=11.5u
XCSN  SENN CMS cap_cmim w=11.5u l=11.5u

* VCMO, half of VDD, switched off in power-down
XMVS  VTOP PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRVU1 VTOP  VU1 VSS rppd w=0.5u l=384u
XRVU2 VU1   VU2 VSS rppd w=0.5u l=384u
XRVU3 VU2   VU3 VSS rppd w=0.5u l=384u
XRVU4 VU3   VU4 VSS rppd w=0.5u l=384u
XRVU5 VU4   VCMO VSS rppd w=0.5u l=384u
XRVD1 VCMO  VD1 VSS rppd w=0.5u l=384u
XRVD2 VD1   VD2 VSS rppd w=0.5u l=384u
XRVD3 VD2   VD3 VSS rppd w=0.5u l=384u
XRVD4 VD3   VD4 VSS rppd w=0.5u l=384u
XRVD5 VD4   VSS VSS rppd w=0.5u l=384u

* error pair
* The VCMO side feeds the replica through a PMOS mirror. Its drains sit
* high, so no device of the pair can conduct backwards when the outputs
* start at a rail. Source degeneration sets the CM loop gain and gives
* the replica a range of I0 to 2 I0, wide enough for every corner and
* mismatch sample.
XMET  ETAIL VBN  VSS   VSS sg13_lv_nmos w=1u l=2u ng=1
XRDS  ETAIL ESS  VSS rppd w=0.5u l=288u
XRDR  ETAIL ESR  VSS rppd w=0.5u l=288u
XME1  EDUM  CMS  ESS   VSS sg13_lv_nmos w=2u l=1u ng=1
XME2  EDUM  CMS  ESS   VSS sg13_lv_nmos w=2u l=1u ng=1
XME3  EDUM  CMS  ESS   VSS sg13_lv_nmos w=2u l=1u ng=1
XME4  EDUM  CMS  ESS   VSS sg13_lv_nmos w=2u l=1u ng=1
XME5  EMIR  VCMO ESR   VSS sg13_lv_nmos w=2u l=1u ng=1
XME6  EMIR  VCMO ESR   VSS sg13_lv_nmos w=2u l=1u ng=1
XME7  EMIR  VCMO ESR   VSS sg13_lv_nmos w=2u l=1u ng=1
XME8  EMIR  VCMO ESR   VSS sg13_lv_nmos w=2u l=1u ng=1
XMMD  EMIR  EMIR VDD   VDD sg13_lv_pmos w=2u l=2u ng=1
* matching drain level for the sense side
XMMS  EDUM  EDUM VDD   VDD sg13_lv_pmos w=2u l=2u ng=1
XMMO1 LOADA EMIR VDD   VDD sg13_lv_pmos w=2u l=2u ng=1
XMMO2 LOADA EMIR VDD   VDD sg13_lv_pmos w=2u l=2u ng=1

* load replica, 3/8 of a load, fed by 2 I0 plus twice the VCMO side
XMRF1 LOADA VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMRF2 LOADA VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XRRC  LOADA LOADB VSS rppd w=0.5u l=57.5u
XMRC  LOADB LOADA SLR VSS sg13_lv_nmos w=12u l=2u ng=6
XMRL  SLR   LOADB VSS VSS sg13_lv_nmos w=3.6u l=4.8u ng=6

* ----------------------------------------------------------------
* Power-down parking
* ----------------------------------------------------------------

XMPA  LOADA PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPGP G2P   PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPGN G2N   PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPOP OUTP  PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPON OUTN  PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends fes_ota
