model bench, ripple-reduction loop rate and supply current
* ----------------------------------------------------------------
* rrl_rate.sp   fes_rrl drift, rate against ripple, supply current
* ----------------------------------------------------------------

.include header.inc
.include cells.inc
.include run.inc

* ----------------------------------------------------------------
* Timing
* ----------------------------------------------------------------
* CLK rises at tclk/20 and each read sits 0.01 tclk ahead of a CLK
* rise, late in P2. The outputs hold still between the first two reads,
* which give the drift of Gm3's offset and CHr's injection alone, and
* carry the square-wave ripple from the CLK rise after the second.
* The first edge after RRLEN rises moves little, so the first read
* waits a period more.
.param delay  = 100n
.param t_pd   = {tclk/10}
.param t_en   = {1.3*tclk}
.param t_r0   = {2.04*tclk}
.param t_r1   = {t_r0 + tclk}
.param t_on   = {t_r1 + 0.01*tclk + delay}
.param t_r2   = {t_r1 + tclk}
.param t_r3   = {t_r2 + tclk}
.csparam t_en = {t_en}
.csparam t_r0 = {t_r0}
.csparam t_r1 = {t_r1}
.csparam t_r2 = {t_r2}
.csparam t_r3 = {t_r3}

* ----------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------
vdd    vdd     0     {vdd}
vddr   vdd     vddr  0
vchen  chen    0     {vdd}
vclk   clk_src 0     pulse(0 {vdd} {tclk/20} 1n 1n {tclk/2-1n} {tclk})
rclk   clk_src clk   1k
vpd    pd_src  0     pwl(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
rpd    pd_src  pd    1k
vrlen  rl_src  0     pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
rrlen  rl_src  rrlen 1k

* ----------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------
* The offset deck of this bench holds the same devices in the same
* order, so a mismatch sample draws the same Gm3 in both.
xrrl   vddr 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen pd  fes_rrl
xbias  vdd  0 pd vbp vbn vcmi itst                              fes_bias
xclk   vdd  0 clk chen pd p1 p1b p2 p2b                         fes_clkgen
ritst  itst 0 1meg

* ----------------------------------------------------------------
* OTA outputs and Gm4 gates
* ----------------------------------------------------------------
* OUTP-OUTN is +aripple in P1 and -aripple in P2 from t_on, with 10 ns
* edges through 5 kohm into the 2 pF pin load.
vop    op_src  0  pulse({vdd/2-aripple/2} {vdd/2+aripple/2} {t_on} 10n 10n {tclk/2-10n} {tclk})
von    on_src  0  pulse({vdd/2+aripple/2} {vdd/2-aripple/2} {t_on} 10n 10n {tclk/2-10n} {tclk})
rop    op_src  outp 5k
ron    on_src  outn 5k
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u
xcgp   crp  0 cap_cmim w=4u l=4u
xcgn   crn  0 cap_cmim w=4u l=4u

.option method=gear reltol=1e-4
.tran 2n {t_r3 + 0.1u} 0 20n

.control
save crp crn p1 rrlen i(vddr)
run
let vd = v(crp) - v(crn)
let i_rrl = i(vddr)
wrdata rrl_rate.dat vd i_rrl v(p1) v(rrlen)
print t_en
print t_r0
print t_r1
print t_r2
print t_r3
.endc
.end
