rrl_loop: fes_rrl integration rate, reset level and supply current
* ----------------------------------------------------------------
* rrl_loop.sp   fes_rrl integration rate testbench
* ----------------------------------------------------------------

* The outputs carry a square-wave ripple of +/-10 mV differential in
* step with the chopper phases, OUTP-OUTN high in phase 1, each edge
* 100 ns after the CLK edge as the OTA's own step would be. Such a
* ripple comes from an offset that the loop must cancel, so CRP-CRN
* must fall by 4 (Cs/Cint) A a chopper period.

.param aripple=10m delay=100n
.csparam aripple=aripple

* ----------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------
VDD    vdd     0  {vdd}
VDDR   vdd     vddr 0
VCHEN  chen    0  {vdd}

* CLK 100 kHz through 1 kohm, rising at 0.5 us and every 10 us after
VCLK   clk_src 0  PULSE(0 {vdd} 0.5u 1n 1n 4999n 10u)
RCLK   clk_src clk 1k

* PD falls at 1 us, RRLEN rises at 23 us and falls at 62 us
VPD    pd_src  0  PWL(0 {vdd} 1u {vdd} 1.001u 0)
RPD    pd_src  pd 1k
VRLEN  rl_src  0  PWL(0 0 23u 0 23.001u {vdd} 62u {vdd} 62.001u 0)
RRLEN  rl_src  rrlen 1k

* ----------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------
xbias vdd  0 pd vbp vbn vcmi itst                                 fes_bias
xclk  vdd  0 clk chen pd p1 p1b p2 p2b                            fes_clkgen
xrrl  vddr 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen pd     fes_rrl

* ----------------------------------------------------------------
* OTA output stand-in
* ----------------------------------------------------------------
* 10 ns edges through 5 kohm into the 2 pF pin load, about the OTA's
* closed-loop output impedance
VOP    op_src  0  PULSE({vdd/2-aripple/2} {vdd/2+aripple/2} {0.5u+delay} 10n 10n 4990n 10u)
VON    on_src  0  PULSE({vdd/2+aripple/2} {vdd/2-aripple/2} {0.5u+delay} 10n 10n 4990n 10u)
ROP    op_src  outp 5k
RON    on_src  outn 5k
XCLP   outp 0 cap_cmim w=36.5u l=36.5u
XCLN   outn 0 cap_cmim w=36.5u l=36.5u

* Gm4 gates
XCGP   crp 0 cap_cmim w=4u l=4u
XCGN   crn 0 cap_cmim w=4u l=4u

.control
set num_threads=1
save crp crn v(xrrl.ref) v(xrrl.sump) v(xrrl.sumn) i(vddr)
tran 2n 71u

let vd = v(crp) - v(crn)
let vc = (v(crp) + v(crn))/2
let vsum = (v(xrrl.sump) + v(xrrl.sumn))/2

* ---- reset level and injection at the RRLEN edges ----
meas tran vd_reset   find vd            at=22.9u
meas tran cm_reset   find vc            at=22.9u
meas tran ref_reset  find v(xrrl.ref)   at=22.9u
meas tran vd_release find vd            at=25.5u
meas tran vd_last    find vd            at=61.9u
meas tran vd_hold    find vd            at=65.5u
meas tran vd_edge    find vd            at=70.9u

* ---- rate over three periods, late in phase 2 ----
meas tran vd_a       find vd            at=30.4u
meas tran vd_b       find vd            at=60.4u
meas tran cm_run     find vc            at=60.4u
meas tran sum_run    find vsum          at=60.4u
meas tran ref_run    find v(xrrl.ref)   at=60.4u

* ---- supply current over one period ----
meas tran idd_avg    avg i(vddr)        from=50.5u to=60.5u

* design rate from the capacitors as netlisted
let cs   = @c.xrrl.xcsp1.c1[capacitance] + @c.xrrl.xcsp2.c1[capacitance]
let cs   = cs + @c.xrrl.xcsp3.c1[capacitance] + @c.xrrl.xcsp4.c1[capacitance]
let cint = @c.xrrl.xcip.c1[capacitance]
let design_mv = 4*cs/cint*aripple*1e3
let rate_mv = (vd_b - vd_a)/3*1e3
let rate_ratio = -rate_mv/design_mv

let cs_ff = cs*1e15
let cint_ff = cint*1e15
let reset_diff_mv = vd_reset*1e3
let reset_cm_v = cm_reset
let ref_v = ref_reset
let release_step_mv = (vd_release - vd_reset)*1e3
let stop_step_mv = (vd_hold - vd_last)*1e3
let hold_edge_mv = (vd_edge - vd_hold)*1e3
let run_cm_v = cm_run
let sum_cm_offset_mv = (sum_run - ref_run)*1e3
let idd_ua = idd_avg*1e6

print cs_ff cint_ff design_mv rate_mv rate_ratio
print reset_diff_mv reset_cm_v ref_v release_step_mv stop_step_mv hold_edge_mv
print run_cm_v sum_cm_offset_mv idd_ua
.endc
.end
