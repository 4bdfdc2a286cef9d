feschop loop stability bench
* ----------------------------------------------------------------------
* stab.sp   phase margin of the differential and common-mode loops
* ----------------------------------------------------------------------
* The blocks are joined as in fes_afe with two probes: the differential
* one between the OTA outputs and the Cfb network, the common-mode one
* between the output pins and the CMFB sense (SENP, SENN). Choppers are
* held in P1 and TSEL is high, so OUTP carries the tester's load. The
* summing nodes float in the IP. Bench resistors give them the level that
* the reset leaves and close the loop at DC, so the operating point
* converges. The 100 Mohm to VCMI keeps leakage from lifting them (corner
* near 150 Hz), and the 10 Gohm across each Cfb leaves its corner below
* 1 Hz. The ripple-reduction loop is held in its reset (its PD high), as
* its integrator has no DC level of its own while it holds.

vddip  vdd 0 {vdd}
vbtop  btop 0 {vdd}
rbrup  btop inp 5k
rbrlo  inp 0 5k
rrefup btop inn 5k
rreflo inn 0 5k

vclk   clk  0 0
vpd    pd   0 0
vtsel  tsel 0 {vdd}
vrst   rst  0 0
vshrt  shrt 0 0
vchen  chen 0 0
vrrlen rrlen 0 0
vrrlpd rrlpd 0 {vdd}

xbias vdd 0 pd vbp vbn vcmi itst                               fes_bias
xclk  vdd 0 clk chen pd p1 p1b p2 p2b                          fes_clkgen
xinet vdd 0 inp inn sp sn outp_fb outn_fb vcmi p1 p1b p2 p2b rst shrt fes_inet
xota  vdd 0 sp sn outp outn senp senn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
xrrl  vdd 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen rrlpd fes_rrl
xtmux vdd 0 outp itst tsel atest                               fes_tmux
rdcp  sp vcmi 100meg
rdcn  sn vcmi 100meg
rfbp  sp xinet.fp 10g
rfbn  sn xinet.fn 10g

* ---- probes ----
vdmp outp_fb outp dc 0 ac 0.5
vdmn outn_fb outn dc 0 ac 0.5 180
vcmp senp outp dc 0 ac 0
vcmn senn outn dc 0 ac 0

* ---- pin loads ----
cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg

* 1000 Newton steps in place of 100, and 1 Tohm from every node to ground,
* a stand-in for the junction leakage that the kit's PSP models leave out
* (design notes 3.16). Without the shunts the transient fallback at ff_hot
* failed once the loop's output filter was in place.
.option itl1=1000 rshunt=1e12

.control
* Where Newton, gmin and source stepping fail (ff_hot), ngspice falls back
* to a transient from power-up, 10 us long by default, which leaves the
* summing nodes far from their level: their time constant is 1 ms. Ten of
* them settle the point to a fraction of a mV.
optran 1 1 1 5u 10m 0
ac dec 40 100 100meg
let loop_dm = -(v(outp) - v(outn))/(v(outp_fb) - v(outn_fb))
let dm_db = db(loop_dm)
let dm_deg = cph(loop_dm)*180/pi
meas ac ugf_dm when dm_db=0 fall=1
meas ac phase_dm find dm_deg at=ugf_dm
* The unwrapped phase can start a turn away, so it is taken into (-360, 0].
let pm_dm_deg = 180 + phase_dm - 360*ceil(phase_dm/360)
let ugf_dm_khz = ugf_dm/1e3
let a_loop_dm_db = dm_db[0]
print a_loop_dm_db ugf_dm_khz pm_dm_deg

alter vdmp acmag=0
alter vdmn acmag=0
alter vcmp acmag=1
alter vcmn acmag=1
ac dec 40 100 100meg
let loop_cm = -(v(outp) + v(outn))/(v(senp) + v(senn))
let cm_db = db(loop_cm)
let cm_deg = cph(loop_cm)*180/pi
meas ac ugf_cm when cm_db=0 fall=1
meas ac phase_cm find cm_deg at=ugf_cm
let pm_cm_deg = 180 + phase_cm - 360*ceil(phase_cm/360)
let ugf_cm_khz = ugf_cm/1e3
let a_loop_cm_db = cm_db[0]

print a_loop_cm_db ugf_cm_khz pm_cm_deg

* The held point is checked against the end of a held transient of 20 ms,
* twenty times the slowest time constant (100 Mohm into Cin). Its first
* point is the operating point. op_drift_mv is the largest move of the
* nodes that set the loops' small-signal point: the output and
* summing-node common modes, VBP and VBN. The differences OUTP-OUTN and
* SP-SN hang on 10 Gohm, where the solver's 1 pA current tolerance leaves
* them some mV; their largest move is printed as op_dm_drift_mv.
tran 10u 20m 0 500u
let n_end = length(time) - 1
let op_drift_mv = 1e3*abs(v(outp)[n_end] + v(outn)[n_end] - v(outp)[0] - v(outn)[0])/2
let d_node = 1e3*abs(v(sp)[n_end] + v(sn)[n_end] - v(sp)[0] - v(sn)[0])/2
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let d_node = 1e3*abs(v(vbp)[n_end] - v(vbp)[0])
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let d_node = 1e3*abs(v(vbn)[n_end] - v(vbn)[0])
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let op_dm_drift_mv = 1e3*abs(v(outp)[n_end] - v(outn)[n_end] - v(outp)[0] + v(outn)[0])
let d_node = 1e3*abs(v(sp)[n_end] - v(sn)[n_end] - v(sp)[0] + v(sn)[0])
if d_node > op_dm_drift_mv
  let op_dm_drift_mv = d_node
end
echo "op_drift_mv = $&op_drift_mv"
echo "op_dm_drift_mv = $&op_dm_drift_mv"
.endc
.end
