model bench, ripple-reduction loop Gm3 offset
* ----------------------------------------------------------------
* rrl_vos3.sp   Gm3 input offset and the integrator's common mode
* ----------------------------------------------------------------

.include header.inc
.include cells.inc
.include run.inc

* ----------------------------------------------------------------
* Timing
* ----------------------------------------------------------------
* An operating point of this deck found a second state with CRP and
* CRN near VDD in a mismatch sample at ss_hot, so the integrator starts
* from its reset as in the IP. The read waits ten time constants of
* the 1 Mohm feedback on Cint.
.param t_pd   = 1u
.param t_en   = 13u
.param t_read = 25u
.csparam t_read = {t_read}

* ----------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------
* The clock stands still, so the chopper phases do not move Cs.
vdd    vdd    0      {vdd}
vddr   vdd    vddr   0
vchen  chen   0      {vdd}
vclk   clk    0      0
vpd    pd_src 0      pwl(0 {vdd} {t_pd} {vdd} {t_pd+1n} 0)
rpd    pd_src pd     1k
vrlen  rl_src 0      pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
rrlen  rl_src rrlen  1k

* ----------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------
* same devices in the same order as the rate deck
xrrl   vddr 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen pd  fes_rrl
xbias  vdd  0 pd vbp vbn vcmi itst                              fes_bias
xclk   vdd  0 clk chen pd p1 p1b p2 p2b                         fes_clkgen
ritst  itst 0 1meg

vop    outp  0 {vdd/2}
von    outn  0 {vdd/2}
xclp   outp 0 cap_cmim w=36.5u l=36.5u
xcln   outn 0 cap_cmim w=36.5u l=36.5u
xcgp   crp  0 cap_cmim w=4u l=4u
xcgn   crn  0 cap_cmim w=4u l=4u

* 1 Mohm across each Cint closes Gm3 at DC, so CRP-CRN settles to its
* input offset, SUMP less SUMN.
rdcp   xrrl.sump crp 1meg
rdcn   xrrl.sumn crn 1meg

.option method=gear reltol=1e-4
.tran 10n {t_read + 0.5u} 0 100n

.control
save crp crn itst
run
let vd_wave = v(crp) - v(crn)
let cm_wave = (v(crp) + v(crn))/2
meas tran vos3  avg vd_wave   from={t_read - 1u} to=t_read
meas tran cr_cm avg cm_wave   from={t_read - 1u} to=t_read
meas tran v_itst find v(itst) at=t_read
let i_itst = v_itst/1meg
print vos3
print cr_cm
print i_itst
print t_read
.endc
.end
