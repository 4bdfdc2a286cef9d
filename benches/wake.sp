feschop wake-up bench
* ----------------------------------------------------------------------
* wake.sp   wake-up at both power-down release phases
* ----------------------------------------------------------------------
* Release A falls 1 ns after a CLK rising edge (the longest reset),
* release B 1 ns before one (the shortest). The bridge is reversed while
* powered down, so the two reads give a gain free of offset.

.param vin_oc = 5m
.param duty   = 0.5
.param t_rel_a = {2*tclk + 1n}
.param t_off_a = {13*tclk + 1u}
.param t_rel_b = {16*tclk - 1n}
.param t_stop  = {27*tclk}
.include benches/feschop_bench.inc

vbtop btop 0 pwl(0 {vdd} {14*tclk} {vdd} {14*tclk+1u} 0)
vbbot bbot 0 pwl(0 0 {14*tclk} 0 {14*tclk+1u} {vdd})
vpd   pd_src 0 pwl(0 {vdd} {t_rel_a-0.5n} {vdd} {t_rel_a+0.5n} 0
+                  {t_off_a} 0 {t_off_a+1n} {vdd} {t_rel_b-0.5n} {vdd} {t_rel_b+0.5n} 0)
vtstb tstb_src 0 0
vtsel tsel_src 0 0

.csparam t_rel_a  = {t_rel_a}
.csparam t_off_a  = {t_off_a}
.csparam t_rel_b  = {t_rel_b}
.csparam t_period = {tclk}
.csparam vdd_bench = {vdd}
* KLU solves the extracted netlist in about 60 % of the time of the
* default solver. The step stays at 50 ns for the settling time.
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16). What reltol 1e-3
* moves is listed in design notes 3.13.
.option klu rshunt=1e12 reltol=1e-3
.tran 10n {t_stop} 0 50n

.control
save v(outp) v(outn) v(busy) v(xdut.xafe.sp) v(xdut.xafe.sn) v(xdut.xafe.vcmi) v(xdut.rst)
save v(xdut.xafe.xota.tail) v(xdut.xafe.xota.d1p) v(xdut.xafe.xota.d1n)
run
let outd = v(outp) - v(outn)
let sumcm = (v(xdut.xafe.sp) + v(xdut.xafe.sn))/2 - v(xdut.xafe.vcmi)
let d1p = v(xdut.xafe.xota.d1p)
let d1n = v(xdut.xafe.xota.d1n)
let drain = (d1p + d1n + abs(d1p - d1n))/2
let pairvsd = v(xdut.xafe.xota.tail) - drain
wrdata wave.dat outd sumcm v(xdut.rst) v(outp) v(outn) pairvsd
let r_upper = @rbrup[resistance]
let r_lower = @rbrlo[resistance]
let r_ref_upper = @rrefup[resistance]
let r_ref_lower = @rreflo[resistance]
print t_rel_a t_off_a t_rel_b t_period vdd_bench r_upper r_lower r_ref_upper r_ref_lower > params.txt
.endc
.end
