fes_ota loop gain bench
* ----------------------------------------------------------------
* ota_loop.sp   OTA loop gains, open-loop gain, noise and current
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Supplies and bench stand-ins
* ----------------------------------------------------------------

vdd    vdd    0 {vdd}
vddb   vddb   0 {vdd}
vpd    pd     0 0
* VCMI stand-in, PTAT from 0.3 V at 27 C within 0.25 V to 0.35 V
bvcmi  vcmi   0 v = max(0.25, min(0.35, 0.3*(temper+273.15)/300.15))
vbrg   brg    0 {vdd/2}

* bias block stand-in, PTAT I0 into unit diodes
bibp   vbp 0    i = 1u*(temper+273.15)/300.15
xdbp   vbp vbp vddb vddb sg13_lv_pmos w=2u l=2u ng=1
bibn   vddb vbn i = 1u*(temper+273.15)/300.15
xdbn   vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1
* The bias block's noise is left out of the OTA's own figure.
cdbp   vbp vddb 1n
cdbn   vbn 0    1n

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

* vtest is the noise input, in series with the INP gate
xota   vdd 0 inpg inn outp outn senp senn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
vtest  inpg inp dc 0 ac 0

* Cin, one 10 pF cap_cmim a side, bottom plate on the bridge side
xcinp  inp brg cap_cmim w=81.65u l=81.65u
xcinn  inn brg cap_cmim w=81.65u l=81.65u

* Cfb, one unit a side, bottom plate on the output side
xcfbp  inp fbn cap_cmim w=8.2u l=8.2u
xcfbn  inn fbp cap_cmim w=8.2u l=8.2u
* Cfb bottom-plate wire load, estimate
cbfp   fbp 0 10f
cbfn   fbn 0 10f

* DC paths, noiseless. The pair inputs rest at VCMI, and 10 Gohm across
* each Cfb closes the differential loop at DC with the same 1/101 as the
* capacitors, so the outputs do not run into a rail on systematic offset.
rbinp  inp vcmi 100meg noisy=0
rbinn  inn vcmi 100meg noisy=0
rfbp   inp fbn  10g    noisy=0
rfbn   inn fbp  10g    noisy=0

* ----------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------

* differential, between the outputs and the Cfb network
vdmp   fbp  outp dc 0 ac 0.5
vdmn   fbn  outn dc 0 ac 0.5 180
* common mode, between the outputs and the CMFB sense
vcmp   senp outp dc 0 ac 0
vcmn   senn outn dc 0 ac 0

* ----------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------

cldp   outp 0 2p
cldn   outn 0 2p

* tester on OUTP through a transmission gate of about 3 kohm
xtgn   outp vddb atest 0    sg13_lv_nmos w=0.5u l=0.13u ng=1
xtgp   outp 0    atest vddb sg13_lv_pmos w=1u   l=0.13u ng=1
cate   atest 0 10p
rate   atest 0 1meg

.option method=gear reltol=1e-4

.control
set num_threads=1

* ---- operating point ----
op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua
print v(xota.tail) v(xota.d1p) v(xota.d1n) v(xota.g2p) v(outp) v(outn)
print v(xota.slp) v(xota.loada) v(xota.loadb) v(xota.cms) v(xota.vcmo) v(xota.etail)
print v(vbp) v(vbn) v(inp) v(inn)

* ---- differential loop ----
ac dec 20 0.1 100meg
let vid     = v(inp) - v(inn)
let vod     = v(outp) - v(outn)
let loop_dm = -vod/(v(fbp) - v(fbn))
let dm_db   = db(loop_dm)
let dm_deg  = 180/pi*cph(loop_dm)
let gain_ol = vod/vid
let gain_1  = (v(xota.d1p) - v(xota.d1n))/vid
let a0_db   = db(gain_ol[0])
let a1      = mag(gain_1[0])
meas ac ugf_dm when dm_db=0 fall=1
meas ac ph_dm  find dm_deg at=ugf_dm
* The unwrapped phase can start a turn away, so it is taken into (-360, 0].
let pm_dm_deg  = 180 + ph_dm - 360*ceil(ph_dm/360)
let ugf_dm_khz = ugf_dm/1e3
echo "pm_dm_deg = $&pm_dm_deg"
echo "ugf_dm_khz = $&ugf_dm_khz"
echo "a0_db = $&a0_db"
echo "a1 = $&a1"

* ---- common-mode loop ----
alter vdmp acmag=0
alter vdmn acmag=0
alter vcmp acmag=1
alter vcmn acmag=1
ac dec 20 0.1 100meg
let loop_cm = -(v(outp) + v(outn))/(v(senp) + v(senn))
let cm_db   = db(loop_cm)
let cm_deg  = 180/pi*cph(loop_cm)
let a_cm_db = cm_db[0]
meas ac ugf_cm when cm_db=0 fall=1
meas ac ph_cm  find cm_deg at=ugf_cm
let pm_cm_deg  = 180 + ph_cm - 360*ceil(ph_cm/360)
let ugf_cm_khz = ugf_cm/1e3
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_khz = $&ugf_cm_khz"
echo "a_cm_db = $&a_cm_db"

* ---- input-referred noise ----
alter vcmp acmag=0
alter vcmn acmag=0
alter vtest acmag=1
noise v(outp,outn) vtest lin 1 10k 10k
setplot
let vn_ota_nv = inoise_spectrum*1e9
echo "vn_ota_nv = $&vn_ota_nv"

* ---- idle current from a transient ----
tran 0.1u 20u
meas tran idd_avg avg i(vdd) from=10u to=20u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
