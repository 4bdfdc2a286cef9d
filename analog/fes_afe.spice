* ----------------------------------------------------------------------
* fes_afe.spice   analog top of the amplifier, instances only
* ----------------------------------------------------------------------
* SENP and SENN close the common-mode loop on the output pins here.

.subckt fes_afe VDD VSS INP INN OUTP OUTN CLK PD TSEL ATEST RST SHRT CHEN
xbias  VDD VSS PD VBP VBN VCMI ITST                                fes_bias
xclk   VDD VSS CLK CHEN PD P1 P1B P2 P2B                           fes_clkgen
xinet  VDD VSS INP INN SP SN OUTP OUTN VCMI P1 P1B P2 P2B RST SHRT fes_inet
xota   VDD VSS SP SN OUTP OUTN OUTP OUTN VBP VBN P1 P1B P2 P2B PD VCMI VCMI fes_ota
xtmux  VDD VSS OUTP ITST TSEL ATEST                                fes_tmux
.ends fes_afe
