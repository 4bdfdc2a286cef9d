rrl_offset: fes_rrl Gm3 input offset
* ----------------------------------------------------------------
* rrl_offset.sp   Gm3 input offset, integrating, phases static
* ----------------------------------------------------------------

* 10 Mohm across each Cint closes Gm3 in unity gain at DC, so CRP-CRN
* is its input offset. RRLEN is high because with PD and RRLEN both low
* the reset latch has two operating points. The inputs' leakage of about 15 pA drops 0.15 mV
* on them, alike on both sides.

VDD    vdd   0  {vdd}
VBPD   bpd   0  0
VPD    pd    0  0
VRLEN  rrlen 0  {vdd}
VP1    p1    0  {vdd}
VP1B   p1b   0  0
VP2    p2    0  0
VP2B   p2b   0  {vdd}

xbias vdd 0 bpd vbp vbn vcmi itst                            fes_bias
xrrl  vdd 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen pd fes_rrl

VOP    outp 0 {vdd/2}
VON    outn 0 {vdd/2}
XCGP   crp 0 cap_cmim w=4u l=4u
XCGN   crn 0 cap_cmim w=4u l=4u

RDCP   xrrl.sump crp 10meg
RDCN   xrrl.sumn crn 10meg

.control
set num_threads=1
op
let vos3_mv = (v(crp) - v(crn))*1e3
let cm_v = (v(crp) + v(crn))/2
print vos3_mv cm_v
.endc
.end
