feschop closed-loop gain bench
* ----------------------------------------------------------------------
* gain.sp   closed-loop gain at +5 mV and -5 mV bridge input
* ----------------------------------------------------------------------
* The bridge excitation is reversed while the amplifier runs, so one
* transient reads both signs and the gain carries no offset.

.param vin_oc = 5m
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_flip = {12*tclk}
.param t_stop = {22*tclk}
.include benches/feschop_bench.inc

vbtop btop 0 pwl(0 {vdd} {t_flip} {vdd} {t_flip+1u} 0)
vbbot bbot 0 pwl(0 0 {t_flip} 0 {t_flip+1u} {vdd})
vpd   pd_src 0 pwl(0 {vdd} {t_rel-0.5n} {vdd} {t_rel+0.5n} 0)
vtstb tstb_src 0 0
vtsel tsel_src 0 0

.csparam t_rel     = {t_rel}
.csparam t_flip    = {t_flip}
.csparam t_period  = {tclk}
.csparam vdd_bench = {vdd}
* KLU solves the extracted netlist in about 60 % of the time of the
* default solver. Reads are whole-period averages, so the step may grow
* to 200 ns between edges (offset moved under 0.02 uV at tt and ss_cold).
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16). What reltol 1e-3
* moves is listed in design notes 3.13.
.option klu rshunt=1e12 reltol=1e-3
.tran 10n {t_stop} 0 200n

.control
save v(outp) v(outn) v(xdut.xafe.crp) v(xdut.xafe.crn)
run
let outd = v(outp) - v(outn)
let crd = v(xdut.xafe.crp) - v(xdut.xafe.crn)
wrdata wave.dat outd v(outp) v(outn) crd
let r_upper = @rbrup[resistance]
let r_lower = @rbrlo[resistance]
let r_ref_upper = @rrefup[resistance]
let r_ref_lower = @rreflo[resistance]
print t_rel t_flip t_period vdd_bench r_upper r_lower r_ref_upper r_ref_lower > params.txt
.endc
.end
