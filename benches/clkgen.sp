clkgen: fes_clkgen non-overlap, duty, hold and supply current
* ----------------------------------------------------------------
* clkgen.sp   fes_clkgen phase timing and hold testbench
* ----------------------------------------------------------------

* Each phase drives a real fes_inet through a 0 V meter plus 0.5 pF of
* cap_cmim for the OTA chopper and wiring. The generator has its own
* supply so that its current is read alone.

.param vbridge=0.54 vout=0.55 vcm=0.3

* ----------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDL   vddl   0  {vdd}

* 100 kHz, exactly 50 % at the source, 1 ns edges through 1 kohm
VCLK   clk_src  0  PULSE(0 {vdd} 1u 1n 1n 4999n 10u)
RCLK   clk_src  clk  1k

* CHEN low 42.5 to 52.5 us, PD high 52.5 to 62.5 us
VCHEN  chen_src 0  PWL(0 {vdd} 42.5u {vdd} 42.501u 0 52.5u 0 52.501u {vdd})
RCHEN  chen_src chen 1k
VPD    pd_src   0  PWL(0 0 52.5u 0 52.501u {vdd} 62.5u {vdd} 62.501u 0)
RPD    pd_src   pd   1k

XDUT vdd 0 clk chen pd p1 p1b p2 p2b fes_clkgen

* ----------------------------------------------------------------
* Loads
* ----------------------------------------------------------------
VM1    p1   p1_load   0
VM1B   p1b  p1b_load  0
VM2    p2   p2_load   0
VM2B   p2b  p2b_load  0
XC1    p1_load   0  cap_cmim w=18.2u l=18.2u
XC1B   p1b_load  0  cap_cmim w=18.2u l=18.2u
XC2    p2_load   0  cap_cmim w=18.2u l=18.2u
XC2B   p2b_load  0  cap_cmim w=18.2u l=18.2u

VINP   inp   0  {vbridge}
VINN   inn   0  {vbridge}
VOUTP  outp  0  {vout}
VOUTN  outn  0  {vout}
VCMI   vcmi  0  {vcm}
VSP    sp    0  {vcm}
VSN    sn    0  {vcm}
VRST   rst   0  0
VSHRT  shrt  0  0
XNET vddl 0 inp inn sp sn outp outn vcmi p1_net p1b_net p2_net p2b_net rst shrt fes_inet
VG1    p1_load   p1_net   0
VG1B   p1b_load  p1b_net  0
VG2    p2_load   p2_net   0
VG2B   p2b_load  p2b_net  0

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(p2b) i(vdd) i(vg1) i(vg1b) i(vg2) i(vg2b)
.save v(xnet.api_n) v(xnet.api_p) v(xnet.apn_n) v(xnet.apn_p)

.control
set num_threads=1
tran 0.2n 70u 0 5n
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* ----------------------------------------------------------------
* Edges of the third period
* ----------------------------------------------------------------
* CLK rises at 21 us and falls at 26 us. P1 turns off and P2 on after
* 26 us, P2 off and P1 on after 31 us.
meas tran p1_off   when v(p1)=$&half  fall=1 td=25u
meas tran p1b_off  when v(p1b)=$&half rise=1 td=25u
meas tran p2_on    when v(p2)=$&half  rise=1 td=25u
meas tran p2b_on   when v(p2b)=$&half fall=1 td=25u
meas tran p2_off   when v(p2)=$&half  fall=1 td=30u
meas tran p2b_off  when v(p2b)=$&half rise=1 td=30u
meas tran p1_on    when v(p1)=$&half  rise=1 td=30u
meas tran p1b_on   when v(p1b)=$&half fall=1 td=30u
meas tran p1_on_a  when v(p1)=$&half  rise=1 td=20u

* non-overlap, pairwise and across both polarities
let gap_p1_p2   = (p2_on - p1_off)*1e9
let gap_p1b_p2b = (p2b_on - p1b_off)*1e9
let gap_p2_p1   = (p1_on - p2_off)*1e9
let gap_p2b_p1b = (p1b_on - p2b_off)*1e9
echo "gaps ns: P1-P2 $&gap_p1_p2 P1B-P2B $&gap_p1b_p2b P2-P1 $&gap_p2_p1 P2B-P1B $&gap_p2b_p1b"
let last_off_a  = (p1_off + p1b_off + abs(p1_off - p1b_off))/2
let first_on_a  = (p2_on + p2b_on - abs(p2_on - p2b_on))/2
let last_off_b  = (p2_off + p2b_off + abs(p2_off - p2b_off))/2
let first_on_b  = (p1_on + p1b_on - abs(p1_on - p1b_on))/2
let nov_a = (first_on_a - last_off_a)*1e9
let nov_b = (first_on_b - last_off_b)*1e9
let t_nonoverlap = (nov_a + nov_b - abs(nov_a - nov_b))/2
let skew_p1 = abs(p1_off - p1b_off)*1e12
let skew_p2 = abs(p2_on - p2b_on)*1e12
echo "P1 to P1B skew $&skew_p1 ps, P2 to P2B skew $&skew_p2 ps"

* the same at the gates of the AP switches of CHin, after their gating
meas tran api_n_off when v(xnet.api_n)=$&half fall=1 td=25u
meas tran api_p_off when v(xnet.api_p)=$&half rise=1 td=25u
meas tran apn_n_on  when v(xnet.apn_n)=$&half rise=1 td=25u
meas tran apn_p_on  when v(xnet.apn_p)=$&half fall=1 td=25u
meas tran apn_n_off when v(xnet.apn_n)=$&half fall=1 td=30u
meas tran apn_p_off when v(xnet.apn_p)=$&half rise=1 td=30u
meas tran api_n_on  when v(xnet.api_n)=$&half rise=1 td=30u
meas tran api_p_on  when v(xnet.api_p)=$&half fall=1 td=30u
let last_off_a  = (api_n_off + api_p_off + abs(api_n_off - api_p_off))/2
let first_on_a  = (apn_n_on + apn_p_on - abs(apn_n_on - apn_p_on))/2
let last_off_b  = (apn_n_off + apn_p_off + abs(apn_n_off - apn_p_off))/2
let first_on_b  = (api_n_on + api_p_on - abs(api_n_on - api_p_on))/2
let chin_a = (first_on_a - last_off_a)*1e9
let chin_b = (first_on_b - last_off_b)*1e9
let t_nonoverlap_chin = (chin_a + chin_b - abs(chin_a - chin_b))/2

* 10 to 90 % edges of P1 into its load
meas tran p1_rise trig v(p1) val=$&low rise=1 td=30u targ v(p1) val=$&high rise=1 td=30u
meas tran p1_fall trig v(p1) val=$&high fall=1 td=25u targ v(p1) val=$&low fall=1 td=25u
let edge_p1 = (p1_rise + p1_fall + abs(p1_rise - p1_fall))/2*1e9

* duty of P1 against P2
let high_p1 = p1_off - p1_on_a
let high_p2 = p2_off - p2_on
let duty_p1 = 100*high_p1/(high_p1 + high_p2)
echo "P1 high $&high_p1 s, P2 high $&high_p2 s"

* ----------------------------------------------------------------
* Gate charge of fes_inet on each rising edge
* ----------------------------------------------------------------
meas tran q_p1  integ i(vg1)  from=20.9u to=21.2u
meas tran q_p2b integ i(vg2b) from=20.9u to=21.2u
meas tran q_p2  integ i(vg2)  from=25.9u to=26.2u
meas tran q_p1b integ i(vg1b) from=25.9u to=26.2u
let cload_p1  = q_p1/supply*1e15
let cload_p1b = q_p1b/supply*1e15
let cload_p2  = q_p2/supply*1e15
let cload_p2b = q_p2b/supply*1e15
echo "fes_inet gate load fF: P1 $&cload_p1 P1B $&cload_p1b P2 $&cload_p2 P2B $&cload_p2b"

* ----------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------
meas tran idd_run  avg i(vdd) from=11u to=31u
meas tran idd_stop avg i(vdd) from=44u to=52u
let idd_ua = -idd_run*1e6
let idd_hold_ua = -idd_stop*1e6

* ----------------------------------------------------------------
* Hold in P1
* ----------------------------------------------------------------
* Sampled with CLK high and low, first with CHEN low, then with PD high.
let good = 0
foreach at 45u 49u 55u 59u
  meas tran s_p1  find v(p1)  at=$at
  meas tran s_p1b find v(p1b) at=$at
  meas tran s_p2  find v(p2)  at=$at
  meas tran s_p2b find v(p2b) at=$at
  let ok = (s_p1 gt 0.9*supply) * (s_p1b lt 0.1*supply) * (s_p2 lt 0.1*supply) * (s_p2b gt 0.9*supply)
  echo "hold at $at: P1 $&s_p1 P1B $&s_p1b P2 $&s_p2 P2B $&s_p2b"
  let good = good + ok
end
let hold_ok = good eq 4

* the phases run again after PD falls
meas tran r_p2 find v(p2) at=68u
meas tran r_p1 find v(p1) at=68u
let resume_ok = (r_p2 gt 0.9*supply) * (r_p1 lt 0.1*supply)

* ----------------------------------------------------------------
* Figures
* ----------------------------------------------------------------
echo "t_nonoverlap_ns = $&t_nonoverlap"
echo "t_nonoverlap_chin_ns = $&t_nonoverlap_chin"
echo "edge_p1_ns = $&edge_p1"
echo "duty_p1_pct = $&duty_p1"
echo "hold_ok = $&hold_ok"
echo "resume_ok = $&resume_ok"
echo "idd_ua = $&idd_ua"
echo "idd_hold_ua = $&idd_hold_ua"
echo "cload_inet_p1_ff = $&cload_p1"
echo "cload_inet_p1b_ff = $&cload_p1b"
echo "cload_inet_p2_ff = $&cload_p2"
echo "cload_inet_p2b_ff = $&cload_p2b"
.endc

.end
