model bench, ripple-reduction loop Gm3 offset
* ----------------------------------------------------------------
* rrl_vos3.sp   Gm3 input offset and the integrator's common mode
* ----------------------------------------------------------------

.include header.inc
.include cells.inc
.include run.inc

* ----------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------
* RRLEN is high and PD low, which leaves the reset latch one state.
vdd    vdd   0     {vdd}
vddr   vdd   vddr  0
vchen  chen  0     {vdd}
vclk   clk   0     0
vpd    pd    0     0
vrlen  rrlen 0     {vdd}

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

* 10 Mohm across each Cint closes Gm3 at DC, so CRP-CRN is its input
* offset, SUMP less SUMN.
rdcp   xrrl.sump crp 10meg
rdcn   xrrl.sumn crn 10meg

.control
op
let vos3 = v(crp) - v(crn)
let cr_cm = (v(crp) + v(crn))/2
let i_itst = v(itst)/1e6
print vos3
print cr_cm
print i_itst
.endc
.end
