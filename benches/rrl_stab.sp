rrl_stab: fes_rrl integrator common-mode loop stability
* ----------------------------------------------------------------
* rrl_stab.sp   fes_rrl CMFB loop gain and phase margin
* ----------------------------------------------------------------

* The CM loop closes inside the block, so it is read by Blackman's
* impedance formula at the sense node CMS. A test current into CMS
* gives the closed-loop impedance. A second run puts 1 F from the tail
* trim gate CTP to VDD, which leaves the operating point alone and kills
* the loop for AC, and gives the open-loop impedance. Shorting CMS
* kills the loop as well, so T = Zopen/Zclosed - 1.
*
* The phases are held in P1. While integrating, the Gm3 inputs see only
* capacitors, so the operating point needs DC paths there. Each input
* has 100 Mohm to REF for its common mode and 10 Gohm to its own output
* across Cint, so the differential mode has a DC loop gain near A3/100
* and sits at zero. Resistors across Cint alone let the input CM follow
* the outputs at DC, and ff_hot then converged to a second operating
* point with the outputs near VDD and the pair's tail starved. Both
* corners of these paths lie below 2 kHz, far under the CM crossover.
* With them the operating point converges directly at every corner,
* with no transient fallback.

* ----------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------
VDD    vdd   0  {vdd}
VBPD   bpd   0  0
VPD    pd    0  0
VRLEN  rrlen 0  {vdd}
VP1    p1    0  {vdd}
VP1B   p1b   0  0
VP2    p2    0  0
VP2B   p2b   0  {vdd}

* ----------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------
xbias vdd 0 bpd vbp vbn vcmi itst                            fes_bias
xrrl  vdd 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen pd fes_rrl

* OTA outputs at their level through 5 kohm, with the 2 pF pin load
VOP    op_src 0 {vdd/2}
VON    on_src 0 {vdd/2}
ROP    op_src outp 5k
RON    on_src outn 5k
XCLP   outp 0 cap_cmim w=36.5u l=36.5u
XCLN   outn 0 cap_cmim w=36.5u l=36.5u

* Gm4 gates
XCGP   crp 0 cap_cmim w=4u l=4u
XCGN   crn 0 cap_cmim w=4u l=4u

* DC paths of the Gm3 inputs
RDCP   xrrl.sump crp       10g
RDCN   xrrl.sumn crn       10g
RCMP   xrrl.sump xrrl.ref  100meg
RCMN   xrrl.sumn xrrl.ref  100meg

* ----------------------------------------------------------------
* Probe
* ----------------------------------------------------------------
IPRB   0 xrrl.cms dc 0 ac 1
CBRK   xrrl.ctp vdd 1e-18

* The default 100 Newton steps can leave the held operating point to the
* transient fallback. With 1000 it converges in DC.
.option itl1=1000

.control
set num_threads=1

* ---- integrating ----
op
let cm_run_v = (v(crp) + v(crn))/2
let ref_run_v = v(xrrl.ref)
print cm_run_v ref_run_v vcmi
ac dec 40 100 100meg
let zclosed = v(xrrl.cms)
alter cbrk c = 1
ac dec 40 100 100meg
let loop_run = v(xrrl.cms)/ac1.zclosed - 1
let run_db = db(loop_run)
let run_deg = cph(loop_run)*180/pi
meas ac ugf_run when run_db=0 fall=1
meas ac phase_run find run_deg at=ugf_run
* The unwrapped phase can start a turn away, so it is taken into (-360, 0].
let pm_cm_deg = 180 + phase_run - 360*ceil(phase_run/360)
let ugf_cm_khz = ugf_run/1e3
print pm_cm_deg ugf_cm_khz

* ---- reset, as the held amplifier benches keep it ----
alter cbrk c = 1e-18
alter vpd dc = 1.0
alter vrlen dc = 0
op
let cm_reset_v = (v(crp) + v(crn))/2
let ref_reset_v = v(xrrl.ref)
print cm_reset_v ref_reset_v
ac dec 40 100 100meg
let zclosed = v(xrrl.cms)
alter cbrk c = 1
ac dec 40 100 100meg
let loop_reset = v(xrrl.cms)/ac3.zclosed - 1
let reset_db = db(loop_reset)
let reset_deg = cph(loop_reset)*180/pi
meas ac ugf_reset when reset_db=0 fall=1
meas ac phase_reset find reset_deg at=ugf_reset
let pm_reset_deg = 180 + phase_reset - 360*ceil(phase_reset/360)
let ugf_reset_khz = ugf_reset/1e3
print pm_reset_deg ugf_reset_khz
.endc
.end
