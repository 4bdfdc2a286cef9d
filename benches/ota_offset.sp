fes_ota input offset bench
* ----------------------------------------------------------------
* ota_offset.sp   OTA input offset in closed loop
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------

vdd    vdd    0 {vdd}
vpd    pd     0 0
vbrg   brg    0 {vdd/2}

* bias from fes_bias, so that its mirrors' mismatch enters the offset
xbias  vdd 0 pd vbp vbn vcmi itst fes_bias
ritst  itst 0 1meg

* choppers held in P1
vp1    p1  0 {vdd}
vp1b   p1b 0 0
vp2    p2  0 0
vp2b   p2b 0 {vdd}

* ripple-reduction integrator at its reset level
vcrp   crp 0 0.30
vcrn   crn 0 0.30

* ----------------------------------------------------------------
* Amplifier and feedback network
* ----------------------------------------------------------------

* vtest gives the open-loop gain at the operating point
xota   vdd 0 inpg inn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
vtest  inpg inp dc 0 ac 1

* Cin, one 10 pF cap_cmim a side, bottom plate on the bridge side
xcinp  inp brg cap_cmim w=81.65u l=81.65u
xcinn  inn brg cap_cmim w=81.65u l=81.65u

* Cfb, one unit a side, bottom plate on the output side
xcfbp  inp outn cap_cmim w=8.2u l=8.2u
xcfbn  inn outp cap_cmim w=8.2u l=8.2u
* Cfb bottom-plate wire load, estimate
cbfp   outp 0 10f
cbfn   outn 0 10f

* DC paths, noiseless. The pair inputs rest at VCMI, and 10 Gohm across
* each Cfb closes the differential loop at DC with the same 1/101 as the
* capacitors, so the outputs do not run into a rail on systematic offset.
rbinp  inp vcmi 100meg noisy=0
rbinn  inn vcmi 100meg noisy=0
rfbp   inp outn 10g    noisy=0
rfbn   inn outp 10g    noisy=0

* ----------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------

cldp   outp 0 2p
cldn   outn 0 2p

.option method=gear reltol=1e-4

* The default 100 Newton steps can leave the held operating point to the
* transient fallback. With 1000 it converges in DC.
.option itl1=1000

.control
set num_threads=1

* When Newton, gmin and source stepping fail, ngspice falls back to a
* transient from power-up, by default 10 us long. The held decks' slowest
* time constant is 1 ms, so the fallback runs 20 ms.
optran 1 1 1 10u 20m 0

* The input offset is the differential gate voltage for zero output:
* vos = vod/A0 - vid, with A0 from a 0.1 Hz point at the same bias.
op
let vid_dc = v(inpg) - v(inn)
let vod_dc = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
print vid_dc vod_dc vcm_out

ac lin 1 0.1 0.1
let a0 = real((v(outp) - v(outn))/(v(inpg) - v(inn)))
let vos_ota_mv = 1e3*(op1.vod_dc/a0 - op1.vid_dc)
let vos_ota_abs_mv = abs(vos_ota_mv)
let a0_db = db(a0)
echo "a0_db = $&a0_db"
echo "vos_ota_mv = $&vos_ota_mv"
echo "vos_ota_abs_mv = $&vos_ota_abs_mv"

* Where the operating point is reached only by the transient fallback,
* its transient must have settled. The point is checked against the end of
* a held transient that starts from it: 20 ms is twenty times the slowest
* time constant (100 Mohm into Cin, 10 Gohm across Cfb), so a point that is
* no DC solution drifts off. op_shift_uv is the offset read at the end
* with the same A0, less the offset read at the point. op_drift_mv is the
* largest move of a node. The outputs hang on 10 Gohm, where the solver's
* current tolerance of 1 pA leaves them a few mV, which moves the offset
* by at most about a tenth of a uV.
tran 10u 20m 0 500u
let n_end = length(time) - 1
let vod_end = v(outp)[n_end] - v(outn)[n_end]
let vid_end = v(inpg)[n_end] - v(inn)[n_end]
let vos_end_mv = 1e3*(vod_end/ac1.a0 - vid_end)
let op_shift_uv = 1e3*abs(vos_end_mv - ac1.vos_ota_mv)
let op_drift_mv = 1e3*abs(v(outp)[n_end] - op1.v(outp))
let d_node = 1e3*abs(v(outn)[n_end] - op1.v(outn))
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let d_node = 1e3*abs(v(inpg)[n_end] - op1.v(inpg))
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let d_node = 1e3*abs(v(inn)[n_end] - op1.v(inn))
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let d_node = 1e3*abs(v(vbp)[n_end] - op1.v(vbp))
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
let d_node = 1e3*abs(v(vbn)[n_end] - op1.v(vbn))
if d_node > op_drift_mv
  let op_drift_mv = d_node
end
echo "op_shift_uv = $&op_shift_uv"
echo "op_drift_mv = $&op_drift_mv"
.endc

.end
