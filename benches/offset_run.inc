* ----------------------------------------------------------------------
* offset_run.inc   balanced-bridge run shared by the offset decks
* ----------------------------------------------------------------------
* A deck that includes this sets vin_oc, duty, t_rel, t_stop and its
* solver options.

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
* The including deck sets the solver options.
.tran 10n {t_stop} 0 200n

.control
save v(outp) v(outn) v(xdut.rrlen)
run
let outd = v(outp) - v(outn)
wrdata wave.dat outd v(outp) v(outn) v(xdut.rrlen)
print t_rel t_period vdd_bench > params.txt
.endc
