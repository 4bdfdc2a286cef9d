fes_bias start-up from power-down release and supply ramp
* ----------------------------------------------------------------
* startup.sp   fes_bias start-up at release and ramp
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* supply and control
* ----------------------------------------------------------------
* 1 ms ramp from 0 first, then power-down from 1060 us to 1080 us
vsup  SUP  0 pwl(0 0 5u 0 1005u {vdd})
vidd  SUP  VDDB 0
vpd   PDS  0 pwl(0 0 1060u 0 1060.001u {vdd} 1080u {vdd} 1080.001u 0)
rpd   PDS  PD 1k

xdut  VDDB 0 PD VBP VBN VCMI ITST fes_bias

* ----------------------------------------------------------------
* VBP load, 20 unit PMOS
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
xlp20 LP VBP SUP SUP sg13_lv_pmos w=2u l=2u ng=1
vsnsp LP   LPR 0
xrlp  LPR  0   0 rppd w=1u l=38u

* ----------------------------------------------------------------
* VBN load, 10 unit NMOS
* ----------------------------------------------------------------
xln1  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln2  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln3  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln4  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln5  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln6  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln7  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln8  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln9  LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xln10 LN VBN 0 0 sg13_lv_nmos w=1u l=2u ng=1
xrln  SUP  LNR 0 rppd w=1u l=38u
vsnsn LNR  LN  0

* ----------------------------------------------------------------
* VCMI load, summing nodes (23 pF)
* ----------------------------------------------------------------
xcv1  VCMI 0 cap_cmim w=62u l=62u
xcv2  VCMI 0 cap_cmim w=62u l=62u
xcv3  VCMI 0 cap_cmim w=62u l=62u
xcv4  VCMI 0 cap_cmim w=62u l=62u

* ----------------------------------------------------------------
* ITST through a test transmission gate into the tester load
* ----------------------------------------------------------------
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
save i(vsnsp) i(vsnsn) i(vidd) v(VCMI) v(VBP) v(VBN) v(PD)
tran 10n 1120u 0 200n

* mirrored unit currents
let ip = i(vsnsp)/20
let in = i(vsnsn)/10

* final values, one for each event
meas tran ip_ramp avg ip from=1050u to=1058u
meas tran in_ramp avg in from=1050u to=1058u
meas tran ip_pd   avg ip from=1112u to=1120u
meas tran in_pd   avg in from=1112u to=1120u

let ep_ramp = abs(ip/ip_ramp - 1)
let en_ramp = abs(in/in_ramp - 1)
let ep_pd   = abs(ip/ip_pd - 1)
let en_pd   = abs(in/in_pd - 1)

* last exit from the 5 % band after each event
meas tran tp_ramp when ep_ramp=0.05 cross=last from=5u    to=1058u
meas tran tn_ramp when en_ramp=0.05 cross=last from=5u    to=1058u
meas tran tp_pd   when ep_pd=0.05   cross=last from=1080u to=1120u
meas tran tn_pd   when en_pd=0.05   cross=last from=1080u to=1120u

* VCMI within 10 mV after the release, for the wake reset
meas tran vcmi_pd avg v(vcmi) from=1112u to=1120u
let ev_pd = abs(v(vcmi) - vcmi_pd)
meas tran tv_pd when ev_pd=0.01 cross=last from=1080u to=1120u

let t_start_ramp_us = (max(tp_ramp, tn_ramp) - 1005u)*1e6
if t_start_ramp_us < 0
  let t_start_ramp_us = 0
end
let t_start_pd_us = (max(tp_pd, tn_pd) - 1080u)*1e6
let t_start_us = max(t_start_pd_us, t_start_ramp_us)
let i0_final_ua = ip_pd*1e6
let t_vcmi_pd_us = (tv_pd - 1080u)*1e6
let ivbn_final_ua = in_pd*1e6

print i0_final_ua ivbn_final_ua
print t_vcmi_pd_us
print t_start_pd_us t_start_ramp_us
print t_start_us
.endc

.end
