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
* The ripple-reduction loop is held in its reset (its PD high), so CRP
* and CRN sit at their reset level and Gm4's noise enters unchopped.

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
vrrlpd rrlpd 0 {vdd}

* ---- blocks as in fes_afe, the loop's integrator in its reset ----
xbias vdd 0 pd vbp vbn vcmi itst                                   fes_bias
xclk  vdd 0 clk chen pd p1 p1b p2 p2b                              fes_clkgen
xinet vdd 0 inp inn sp sn outp outn vcmi p1 p1b p2 p2b rst shrt    fes_inet
xota  vdd 0 sp sn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
xrrl  vdd 0 outp outn crp crn vbp vbn p1 p1b p2 p2b rrlen rrlpd    fes_rrl
xtmux vdd 0 outp itst tsel atest                                   fes_tmux

rdcp sp vcmi 100meg noisy=0
rdcn sn vcmi 100meg noisy=0
rfbp sp xinet.fp 10g noisy=0
rfbn sn xinet.fn 10g noisy=0

* ---- pin loads ----
cloadp outp  0 2p
cloadn outn  0 2p
catest atest 0 10p
ratest atest 0 1meg

* The default 100 Newton steps leave the held operating point to the
* transient fallback at ff_hot. With 1000 it converges in DC.
.option itl1=1000

.control
* At ff_hot the first operating point falls back to a transient one.
* This op only seeds the solution, and the operating point of each
* noise analysis below then converges in DC from it.
op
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
