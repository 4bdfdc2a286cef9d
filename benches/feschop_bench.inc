* ----------------------------------------------------------------------
* feschop_bench.inc   system load, bridge, clock and supply for decks
* ----------------------------------------------------------------------
* A deck that includes this sets vin_oc and duty, and drives btop, bbot,
* pd_src, tstb_src and tsel_src. The bridge arm on INP is unbalanced from
* {vdd}, so its open-circuit output is exactly vin_oc at every supply.
* Swapping btop and bbot reverses its sign and keeps the common mode at
* vdd/2.

.include analog/fes_afe.spice
.include analog/feschop.spice

.param tclk = 10u
.param rlo  = {10k*(0.5 + vin_oc/vdd)}
.param rup  = {10k - rlo}

* ---- IP supply, measured alone ----
vddip  vdd 0 {vdd}

* ---- bridge on its own excitation ----
rbrup  btop inp {rup}
rbrlo  inp  bbot {rlo}
rrefup btop inn 5k
rreflo inn  bbot 5k

* ---- clock and control pins through 1 kohm, 1 ns edges ----
vclk   clk_src 0 pulse(0 {vdd} {tclk-0.5n} 1n 1n {duty*tclk-1n} {tclk})
rclk   clk_src clk 1k
rpd    pd_src pd 1k
rtstb  tstb_src tstb 1k
rtsel  tsel_src tsel 1k

* ---- pin loads ----
cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg
cbusy  busy  0 10f

xdut vdd 0 inp inn outp outn clk pd tstb tsel atest busy feschop
