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

* ----------------------------------------------------------------
* Amplifier and feedback network
* ----------------------------------------------------------------

* vtest is the noise input, in series with the INP gate
xota   vdd 0 inpg inn outp outn senp senn vbp vbn p1 p1b p2 p2b pd fes_ota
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
op
let gm3 = @n.xota.xm3p.nsg13_lv_nmos[gm]
let gds3 = @n.xota.xm3p.nsg13_lv_nmos[gds]
let gdsp = 4*@n.xota.xmsp1.nsg13_lv_pmos[gds]
let gm1 = @n.xota.xm1.nsg13_lv_pmos[gm]
let gds1 = @n.xota.xm1.nsg13_lv_pmos[gds]
let gdsc = @n.xota.xmcp.nsg13_lv_nmos[gds]
let gmc = @n.xota.xmcp.nsg13_lv_nmos[gm]
let gdsl = @n.xota.xmlp.nsg13_lv_nmos[gds]
let vg2 = v(xota.g2p)
let vslp = v(xota.slp)
let vloada = v(xota.loada)
let vloadb = v(xota.loadb)
let vtail = v(xota.tail)
let a2 = gm3/(gds3+gdsp)
let cgd1 = @n.xota.xm1.nsg13_lv_pmos[cgdol]
let cgs1 = @n.xota.xm1.nsg13_lv_pmos[cgs]
let cgb1 = @n.xota.xm1.nsg13_lv_pmos[cdg]
let vd1 = v(xota.d1p)
print gm3 gds3 gdsp gm1 gds1 a2 cgd1 cgs1 cgb1 vd1
.endc
.end
