feschop input noise bench
* ----------------------------------------------------------------------
* noise.sp   input-referred noise, choppers held in P1
* ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the white noise of the
* chopped amplifier is estimated from .noise with every chopper held in
* P1. Chopping folds the held amplifier's noise at the odd harmonics n of
* 100 kHz into the base band with weights 8/(n pi)^2, and the estimate is
* that weighted mean up to the ninth harmonic. The bridge resistors are
* noiseless.
* The summing nodes float in the IP. Noiseless bench resistors give them
* the level that the reset leaves and close the loop at DC, so the
* operating point converges. The 100 Mohm to VCMI keeps the nodes'
* leakage from lifting them (corner near 150 Hz), and the 10 Gohm across
* each Cfb leaves its corner below 1 Hz.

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
vrrlen rrlen 0 0

cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg

xafe vdd 0 inp inn outp outn clk pd tsel atest rst shrt chen rrlen fes_afe
rdcp xafe.sp xafe.vcmi 100meg noisy=0
rdcn xafe.sn xafe.vcmi 100meg noisy=0
rfbp xafe.sp xafe.xinet.fp 10g noisy=0
rfbn xafe.sn xafe.xinet.fn 10g noisy=0

.control
noise v(outp,outn) vsig lin 9 100k 900k
setplot noise1
let s = inoise_spectrum^2
let folded = (s[0] + s[2]/9 + s[4]/25 + s[6]/49 + s[8]/81)/(1 + 1/9 + 1/25 + 1/49 + 1/81)
let vn_100k_nv = inoise_spectrum[0]*1e9
let vn_white_nv = sqrt(folded)*1e9
print vn_100k_nv vn_white_nv

* density of the held amplifier for the datasheet
noise v(outp,outn) vsig dec 10 1 10meg
setplot noise3
wrdata density.dat inoise_spectrum
.endc
.end
