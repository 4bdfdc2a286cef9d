fes_bias operating point, output resistance and power-down current
* ----------------------------------------------------------------
* bias_op.sp   fes_bias levels, currents and VCMI resistance
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* supply and control
* ----------------------------------------------------------------
* power-down to 20 us, VCMI load steps from 110 us, supply steps from 140 us
vsup  SUP  0 pwl(0 {vdd} 140u {vdd} 150u {vdd+0.12} 170u {vdd+0.12} 180u {vdd-0.12} 200u {vdd-0.12})
vidd  SUP  VDDB 0
vpd   PDS  0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rpd   PDS  PD 1k

xdut  VDDB 0 PD VBP VBN VCMI ITST fes_bias

* ----------------------------------------------------------------
* unit sense devices at mid-rail drains
* ----------------------------------------------------------------
xup   UP  VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
vup   UP  0   {vdd/2}
xun   UN  VBN 0   0   sg13_lv_nmos w=1u l=2u ng=1
vun   UN  0   {vdd/2}

* copy of R to read the reference current from V(R)
xrr1  RR  RRM 0 rppd w=0.5u l=58u
xrr2  RRM 0   0 rppd w=0.5u l=58u
irr   0   RR  1u

* ----------------------------------------------------------------
* loads as in the system
* ----------------------------------------------------------------
xlp1  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp2  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp3  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp4  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp5  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp6  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp7  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp8  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp9  LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp10 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp11 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp12 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp13 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp14 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp15 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp16 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp17 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp18 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xlp19 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
xrlp  LP  0   0 rppd w=1u l=38u

xln1  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln2  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln3  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln4  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln5  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln6  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln7  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln8  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln9  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xrln  SUP LN 0 rppd w=1u l=38u

xcv1  VCMI 0 cap_cmim w=62u l=62u
xcv2  VCMI 0 cap_cmim w=62u l=62u
xcv3  VCMI 0 cap_cmim w=62u l=62u
xcv4  VCMI 0 cap_cmim w=62u l=62u

* small-signal test current on VCMI, 0.2 uA out then 0.2 uA in
iload VCMI 0 pwl(0 0 110u 0 110.1u 0.2u 125u 0.2u 125.1u -0.2u 140u -0.2u 140.1u 0)

* ITST through a test transmission gate into the tester load
xtgn  ITST SUP ATEST 0   sg13_lv_nmos w=1u l=0.13u ng=1
xtgp  ATEST 0  ITST  SUP sg13_lv_pmos w=2u l=0.13u ng=1
xca1  ATEST 0 cap_cmim w=57.7u l=57.7u
xca2  ATEST 0 cap_cmim w=57.7u l=57.7u
vatst ATEST AT1 0
xra1  AT1 AT2 0 rppd w=0.5u l=480u
xra2  AT2 AT3 0 rppd w=0.5u l=480u
xra3  AT3 AT4 0 rppd w=0.5u l=480u
xra4  AT4 0   0 rppd w=0.5u l=480u

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 200u 0 100n

* power-down
meas tran ipd avg i(vidd) from=10u to=19u
let ipd_na = ipd*1e9

* normal operation
let rref = v(rr)/1u
* R's foot switch is outside the resistor, so its drop is left out
let vres = v(xdut.vr) - v(xdut.vrb)
let iref = vres/rref
meas tran i0 avg iref from=100u to=110u
meas tran iup avg i(vup) from=100u to=110u
meas tran iun avg i(vun) from=100u to=110u
meas tran vcmi_v avg v(vcmi) from=100u to=110u
meas tran vn_v avg v(xdut.vn) from=100u to=110u
meas tran vbp_v avg v(vbp) from=100u to=110u
meas tran vbn_v avg v(vbn) from=100u to=110u
meas tran vg_v avg v(xdut.vg) from=100u to=110u
meas tran vr_v avg v(xdut.vr) from=100u to=110u
meas tran va_v avg v(xdut.va) from=100u to=110u
meas tran vd3_v avg v(xdut.vd3) from=100u to=110u
meas tran vitst_v avg v(itst) from=100u to=110u
meas tran kick_v avg v(xdut.kick) from=100u to=110u
meas tran itst_a avg i(vatst) from=100u to=110u
meas tran idd avg i(vidd) from=100u to=110u
meas tran rref_avg avg rref from=100u to=110u

* VCMI output resistance from the two load steps
meas tran vcmi_sink avg v(vcmi) from=123u to=125u
meas tran vcmi_source avg v(vcmi) from=138u to=140u
let vcmi_rout_kohm = (vcmi_source - vcmi_sink)/0.4u/1e3

* reference current at vdd + 0.12 V and vdd - 0.12 V
meas tran vrhi avg vres from=165u to=170u
meas tran vrlo avg vres from=195u to=200u
let i0_vhi_ua = vrhi/rref_avg*1e6
let i0_vlo_ua = vrlo/rref_avg*1e6

let i0_ua = i0*1e6
let iunit_p_ua = iup*1e6
let iunit_n_ua = -iun*1e6
let itst_ua = itst_a*1e6
let itst_ratio = itst_a/(i0/4)
let idd_ua = idd*1e6
let r_kohm = rref_avg/1e3
let kick_mv = kick_v*1e3

print i0_ua iunit_p_ua iunit_n_ua r_kohm
print vn_v va_v vd3_v vr_v vbp_v vbn_v vg_v vitst_v
print kick_mv
print vcmi_v vcmi_rout_kohm
print itst_ua itst_ratio
print idd_ua ipd_na
print i0_vlo_ua i0_vhi_ua
.endc

.end
