feschop input noise bench
* ----------------------------------------------------------------------
* noise.sp   input-referred noise, choppers held in P1
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the white noise of the
* chopped amplifier is estimated from .noise with every chopper held in
* P1. The white floor is separated from the flicker noise by fitting
* S(f) = W + K/f at 5 kHz and 20 kHz. The bridge resistors are noiseless.
* The summing nodes float in the IP; 10 Gohm noiseless bench resistors to
* VCMI give them the level that the reset leaves (corner near 1.6 Hz).

.include analog/fes_afe.spice

vddip  vdd 0 {vdd}
vbtop  btop 0 {vdd}
rbrup  btop inp_b 5k noisy=0
rbrlo  inp_b 0 5k noisy=0
rrefup btop inn 5k noisy=0
rreflo inn 0 5k noisy=0
vsig   inp inp_b dc 0 ac 1

vclk   clk 0 0
vpd    pd 0 0
vtsel  tsel 0 0
vrst   rst 0 0
vshrt  shrt 0 0
vchen  chen 0 0

cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg

xafe vdd 0 inp inn outp outn clk pd tsel atest rst shrt chen fes_afe
rdcp xafe.sp xafe.vcmi 10g noisy=0
rdcn xafe.sn xafe.vcmi 10g noisy=0

.control
noise v(outp,outn) vsig lin 4 5k 20k
setplot noise1
let s_low  = inoise_spectrum[0]^2
let s_high = inoise_spectrum[3]^2
let white  = (s_high*20e3 - s_low*5e3)/15e3
let vn_5k_nv  = inoise_spectrum[0]*1e9
let vn_20k_nv = inoise_spectrum[3]*1e9
let vn_white_nv = sqrt(white)*1e9
print vn_5k_nv vn_20k_nv vn_white_nv
.endc
.end
