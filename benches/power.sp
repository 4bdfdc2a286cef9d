feschop active power bench
* ----------------------------------------------------------------------
* power.sp   supply power of the IP pin after wake-up
* ----------------------------------------------------------------------
* The bridge has its own excitation, so vddip carries the IP alone.

.param vin_oc = 5m
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_stop = {12*tclk}
.include benches/feschop_bench.inc

vbtop btop 0 {vdd}
vbbot bbot 0 0
vpd   pd_src 0 pwl(0 {vdd} {t_rel-0.5n} {vdd} {t_rel+0.5n} 0)
vtstb tstb_src 0 0
vtsel tsel_src 0 0

.csparam t_rel     = {t_rel}
.csparam t_period  = {tclk}
.csparam vdd_bench = {vdd}
* KLU solves the extracted netlist in about 60 % of the time of the
* default solver. Reads are whole-period averages, so the step may grow
* to 200 ns between edges (offset moved under 0.02 uV at tt and ss_cold).
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16).
.option klu rshunt=1e12
.tran 10n {t_stop} 0 200n

.control
save i(vddip) i(vbtop) v(outp) v(outn)
run
let i_ip = -i(vddip)
let i_bridge = -i(vbtop)
wrdata wave.dat i_ip i_bridge
print t_rel t_period vdd_bench > params.txt
.endc
.end
