* ----------------------------------------------------------------
* fes_tmux.spice   analog test pin multiplexer
* ----------------------------------------------------------------

.subckt fes_tmux VDD VSS OUTP ITST TSEL ATEST

* select buffers
XMN_SELB  tsel_b  TSEL    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP_SELB  tsel_b  TSEL    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMN_SEL   tsel_i  tsel_b  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP_SEL   tsel_i  tsel_b  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

* OUTP to ATEST, TSEL high
* 4u/0.4u stays under about 6 kohm over the 0.15 V to 1.1 V swing at
* ss_cold, which reads OUTP into the tester's 1 Mohm within 0.6 %.
XMN_OUT   ATEST  tsel_i  OUTP  VSS  sg13_lv_nmos w=4u l=0.4u
XMP_OUT   ATEST  tsel_b  OUTP  VDD  sg13_lv_pmos w=4u l=0.4u

* ITST to ATEST, TSEL low
* ITST is a current, so the switch only needs a small drop.
XMN_TST   ATEST  tsel_b  ITST  VSS  sg13_lv_nmos w=1u l=0.4u
XMP_TST   ATEST  tsel_i  ITST  VDD  sg13_lv_pmos w=1u l=0.4u

.ends fes_tmux
