feschop duty-cycled window bench
* ----------------------------------------------------------------------
* window.sp   two whole 1 ms windows, wake, read and power down
* ----------------------------------------------------------------------
* Each window releases power-down 1 ns after a CLK edge, reads at the end
* of the 50 us wake-up budget and powers down 10 us later. The bridge is
* reversed in the first power-down, so the second read is compared with
* the first one and the gain carries no offset.

.param vin_oc   = 5m
.param duty   = 0.5
.param t_window = 1m
.param t_rel_1  = {tclk + 1n}
.param t_off_1  = {t_rel_1 + 60u}
.param t_rel_2  = {t_rel_1 + t_window}
.param t_off_2  = {t_rel_2 + 60u}
.param t_stop   = {t_rel_1 + 2*t_window}
.include benches/feschop_bench.inc

vbtop btop 0 pwl(0 0 {t_off_1+10u} 0 {t_off_1+11u} {vdd})
vbbot bbot 0 pwl(0 {vdd} {t_off_1+10u} {vdd} {t_off_1+11u} 0)
vpd   pd_src 0 pwl(0 {vdd} {t_rel_1-0.5n} {vdd} {t_rel_1+0.5n} 0
+                  {t_off_1} 0 {t_off_1+1n} {vdd} {t_rel_2-0.5n} {vdd} {t_rel_2+0.5n} 0
+                  {t_off_2} 0 {t_off_2+1n} {vdd})
vtstb tstb_src 0 0
vtsel tsel_src 0 0

.csparam t_rel_1   = {t_rel_1}
.csparam t_rel_2   = {t_rel_2}
.csparam t_off_2   = {t_off_2}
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
save v(outp) v(outn) i(vddip)
run
let outd = v(outp) - v(outn)
let i_ip = -i(vddip)
wrdata wave.dat outd i_ip
let r_upper = @rbrup[resistance]
let r_lower = @rbrlo[resistance]
let r_ref_upper = @rrefup[resistance]
let r_ref_lower = @rreflo[resistance]
print t_rel_1 t_rel_2 t_off_2 t_period vdd_bench r_upper r_lower r_ref_upper r_ref_lower > params.txt
.endc
.end
