model bench, Gm4 over gm1 and Gm4's tail current
* ----------------------------------------------------------------
* gm4.sp   Gm4 transconductance ratio at the integrator's level
* ----------------------------------------------------------------

.include header.inc
.include cells.inc
.include run.inc

* ----------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------
vdd    vdd   0 {vdd}
vpd    pd    0 0
xbias  vdd   0 pd vbp vbn vcmi itst fes_bias
* Gm4 takes one I0 unit of VBP, read as four times the ITST quarter
ritst  itst  0 1meg

* choppers held in P1
vp1    p1  0 {vdd}
vp1b   p1b 0 0
vp2    p2  0 0
vp2b   p2b 0 {vdd}

* ----------------------------------------------------------------
* Integrator outputs
* ----------------------------------------------------------------
* common mode cr_cm from the offset deck, difference swept about it
vcrm   crm  0   {cr_cm}
vcrd   crd  0   0
ecrp   crps crm crd 0  0.5
ecrn   crns crm crd 0 -0.5
rcrp   crps crp 10k
rcrn   crns crn 10k

* ----------------------------------------------------------------
* Amplifier with an input servo
* ----------------------------------------------------------------
* The servo holds the differential output at zero, so the pair's input
* cancels Gm4's current at D1P and D1N: -gm4/gm1 times CRP-CRN.
esrv   srv  0    outn outp 1e4
einp   inps vcmi srv  0  0.5
einn   inns vcmi srv  0 -0.5
rinp   inps inp  1meg
rinn   inns inn  1meg

xota   vdd 0 inp inn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear reltol=1e-4

.control
dc vcrd -2m 2m 2m
let vid = v(inp) - v(inn)
let gm4_ratio = -(vid[2] - vid[0])/(v(crd)[2] - v(crd)[0])
let i_tail4 = 4*v(itst)[1]/1meg
print gm4_ratio
print i_tail4
.endc
.end
