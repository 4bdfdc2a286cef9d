feschop strobe during the wake reset
* ----------------------------------------------------------------------
* strobe_reset.sp   test strobe rising inside the shortest wake reset
* ----------------------------------------------------------------------
* PD falls 1 ns before a CLK rising edge, so the reset lasts one period,
* and TSTB rises halfway through it. The strobe must start no sequence,
* so BUSY stays low after the reset and the read at 50 us is the normal
* output of the 5 mV bridge.

.param vin_oc   = 5m
.param duty     = 0.5
.param t_rel    = {2*tclk - 1n}
.param t_strobe = {t_rel + 5u}
.param t_stop   = {t_rel + 60u}
.include benches/feschop_bench.inc

vbtop btop 0 {vdd}
vbbot bbot 0 0
vpd   pd_src 0 pwl(0 {vdd} {t_rel-0.5n} {vdd} {t_rel+0.5n} 0)
vtstb tstb_src 0 pwl(0 0 {t_strobe} 0 {t_strobe+1n} {vdd} {t_strobe+4*tclk} {vdd} {t_strobe+4*tclk+1n} 0)
vtsel tsel_src 0 0

.csparam t_rel     = {t_rel}
.csparam t_stop    = {t_stop}
.csparam t_period  = {tclk}
.csparam vin_bench = {vin_oc}
.csparam vdd_bench = {vdd}
* KLU solves the extracted netlist in about 60 % of the time of the
* default solver. The step stays at 50 ns for the settling time.
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16).
.option klu rshunt=1e12
.tran 10n {t_stop} 0 50n

.control
save v(outp) v(outn) v(busy)
run
let outd = v(outp) - v(outn)
let busy_half = vdd_bench/2

* end of the wake reset, where BUSY first falls
meas tran reset_end when v(busy)=$&busy_half fall=1 from=$&t_rel
let reset_us = (reset_end - t_rel)*1e6

* BUSY from then on, and the output read at 50 us
let window_start = reset_end + 1e-6
let read_end     = t_rel + 50e-6
let read_start   = read_end - t_period
meas tran busy_peak max v(busy) from=$&window_start to=$&t_stop
meas tran read_avg avg outd from=$&read_start to=$&read_end

let busy_rises = busy_peak gt busy_half
let read_mv = read_avg*1e3
print reset_us busy_rises read_mv
if read_avg gt 0
  let read_gain_db = 20*log10(read_avg/vin_bench)
  print read_gain_db
else
  echo "strobe_reset: output read is not positive, so no gain"
end
.endc
.end
