* ----------------------------------------------------------------
* fes_clkgen.spice   non-overlapping two-phase chopper clock generator
* ----------------------------------------------------------------

.subckt fes_clkgen VDD VSS CLK CHEN PD P1 P1B P2 P2B

* ----------------------------------------------------------------
* Input and hold
* ----------------------------------------------------------------
XMN_CLKB  clkb   CLK   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP_CLKB  clkb   CLK   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMN_PDB   pdb    PD    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP_PDB   pdb    PD    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

* request = CLK or not (CHEN and not PD); high asks for P1
XMP_REQ1  request clkb VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMP_REQ2  request CHEN VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMP_REQ3  request pdb  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMN_REQ1  request clkb req_x VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_REQ2  req_x  CHEN  req_y VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_REQ3  req_y  pdb   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u

* ----------------------------------------------------------------
* Non-overlap core
* ----------------------------------------------------------------
* P1 may rise only once the delayed P2 has fallen, and P2 only once
* the delayed P1 has fallen. The NAND pull-up and the NOR pull-down
* carry the falling edges and are sized alike, which keeps the duty
* of P1 against P2 at that of CLK.

* p1b_core = not (request and p2b_delay)
XMP_C11   p1b_core request   VDD  VDD sg13_lv_pmos w=1u l=0.13u
XMP_C12   p1b_core p2b_delay VDD  VDD sg13_lv_pmos w=1u l=0.13u
XMN_C11   p1b_core request   c1_x VSS sg13_lv_nmos w=1u l=0.13u
XMN_C12   c1_x     p2b_delay VSS  VSS sg13_lv_nmos w=1u l=0.13u

* p2_core = not (request or p1_delay)
XMN_C21   p2_core  request   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_C22   p2_core  p1_delay  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_C21   p2_core  request   c2_x VDD sg13_lv_pmos w=2u   l=0.13u
XMP_C22   c2_x     p1_delay  VDD  VDD sg13_lv_pmos w=2u   l=0.13u

* ----------------------------------------------------------------
* Non-overlap delay
* ----------------------------------------------------------------
* An rppd and cap_cmim pair (about 10 kohm and 0.3 pF) sets a delay
* that moves far less over the corners than a gate chain would.
XR_D1     P1B    p1_slow VSS rppd w=0.5u l=20u
XC_D1     p1_slow VSS    cap_cmim w=14u l=14u
XMN_D1    p1_delay p1_slow VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D1    p1_delay p1_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u

XR_D2     P2     p2_slow VSS rppd w=0.5u l=20u
XC_D2     p2_slow VSS    cap_cmim w=14u l=14u
XMN_D2    p2b_delay p2_slow VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D2    p2b_delay p2_slow VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* ----------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------
* The true output of each phase goes through an always-on pass gate
* where its complement goes through an inverter, so P1 and P1B (and
* P2 and P2B) switch within a few tens of ps of each other.
XMN_P1T   p1_pass VDD p1b_core VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_P1T   p1_pass VSS p1b_core VDD sg13_lv_pmos w=1u   l=0.13u
XMN_P1I   p1_pre  p1b_core VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_P1I   p1_pre  p1b_core VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMN_P1    P1      p1_pass  VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMP_P1    P1      p1_pass  VDD VDD sg13_lv_pmos w=4u   l=0.13u
XMN_P1B   P1B     p1_pre   VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMP_P1B   P1B     p1_pre   VDD VDD sg13_lv_pmos w=4u   l=0.13u

XMN_P2T   p2b_pass VDD p2_core VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_P2T   p2b_pass VSS p2_core VDD sg13_lv_pmos w=1u   l=0.13u
XMN_P2I   p2b_pre  p2_core VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_P2I   p2b_pre  p2_core VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMN_P2B   P2B     p2b_pass VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMP_P2B   P2B     p2b_pass VDD VDD sg13_lv_pmos w=4u   l=0.13u
XMN_P2    P2      p2b_pre  VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMP_P2    P2      p2b_pre  VDD VDD sg13_lv_pmos w=4u   l=0.13u

.ends fes_clkgen
