feschop wake-up bench, one release
* ----------------------------------------------------------------------
* wake_release.sp   wake-up after the longer reset, for mismatch samples
* ----------------------------------------------------------------------
* PD falls 1 ns after a CLK rising edge, which gives the 20 us reset. The
* record ends where the two-release wake deck powers down again, so the
* final value is taken at the same point.

.param vin_oc = 5m
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_stop = {13*tclk + 1u}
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
* default solver. The step stays at 50 ns for the settling time.
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16). What reltol 1e-3
* moves is listed in design notes 3.13.
.option klu rshunt=1e12 reltol=1e-3
.tran 10n {t_stop} 0 50n

.control
save v(outp) v(outn) v(xdut.rst)
run
let outd = v(outp) - v(outn)
wrdata wave.dat outd v(xdut.rst) v(outp) v(outn)
print t_rel t_period vdd_bench > params.txt
.endc
.end
