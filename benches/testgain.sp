feschop test-mode gain bench
* ----------------------------------------------------------------------
* testgain.sp   charge-step gain of the test sequence against normal
* ----------------------------------------------------------------------
* With vin_oc of 2.5 mV the bridge is the tester's step source: 2.5 mV
* open circuit through about 2.5 kohm a side, held for the whole run.
* TSEL is high, so ATEST carries OUTP into the tester's load.

.param vin_oc   = 2.5m
.param duty   = 0.5
.param t_rel    = {2*tclk + 1n}
.param t_strobe = {10*tclk + 2u}
.param t_stop   = {26*tclk}
.param hold     = 4
.include benches/feschop_bench.inc

vbtop btop 0 {vdd}
vbbot bbot 0 0
vpd   pd_src 0 pwl(0 {vdd} {t_rel-0.5n} {vdd} {t_rel+0.5n} 0)
vtstb tstb_src 0 pwl(0 0 {t_strobe} 0 {t_strobe+1n} {vdd} {t_strobe+4*tclk} {vdd} {t_strobe+4*tclk+1n} 0)
vtsel tsel_src 0 {vdd}

.csparam t_rel     = {t_rel}
.csparam t_strobe  = {t_strobe}
.csparam t_period  = {tclk}
.csparam hold      = {hold}
.csparam vdd_bench = {vdd}
* KLU solves the extracted netlist in about 60 % of the time of the
* default solver. The held output reads half periods, so the step stays
* at 50 ns (delta_db moved by 0.009 dB at tt; 0.018 dB at 200 ns).
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16). What reltol 1e-3
* moves is listed in design notes 3.13.
.option klu rshunt=1e12 reltol=1e-3
.tran 10n {t_stop} 0 50n

.control
save v(outp) v(outn) v(busy) v(atest) v(xdut.xafe.xinet.ap) v(xdut.xafe.xinet.an)
run
let outd = v(outp) - v(outn)
let apan = v(xdut.xafe.xinet.ap) - v(xdut.xafe.xinet.an)
wrdata wave.dat outd v(busy) v(atest) apan
let r_upper = @rbrup[resistance]
let r_lower = @rbrlo[resistance]
let r_ref_upper = @rrefup[resistance]
let r_ref_lower = @rreflo[resistance]
print t_rel t_strobe t_period hold vdd_bench r_upper r_lower r_ref_upper r_ref_lower > params.txt
.endc
.end
