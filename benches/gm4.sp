fes_ota ripple-reduction transconductance bench
* ----------------------------------------------------------------
* gm4.sp   Gm4 over the input pair's gm, and its linear range
* ----------------------------------------------------------------

* ----------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------

vdd    vdd    0 {vdd}
vpd    pd     0 0
xbias  vdd 0 pd vbp vbn vcmi itst fes_bias
ritst  itst 0 1meg

* choppers held in P1
vp1    p1  0 {vdd}
vp1b   p1b 0 0
vp2    p2  0 0
vp2b   p2b 0 {vdd}

* ----------------------------------------------------------------
* Integrator outputs
* ----------------------------------------------------------------

* common mode, and the swept difference split about it
vcrm   crm  0   0.30
vcrd   crd  0   0
ecrp   crps crm crd 0  0.5
ecrn   crns crm crd 0 -0.5
rcrp   crps crp 10k
rcrn   crns crn 10k

* ----------------------------------------------------------------
* Amplifier with an input servo
* ----------------------------------------------------------------

* The servo sets the pair's differential input for zero differential
* output. The input that cancels Gm4's current at D1P and D1N is then
* -gm4/gm1 times CRP-CRN, referred through the OTA at its own levels.
esrv   srv  0    outn outp 1e4
einp   inps vcmi srv  0  0.5
einn   inns vcmi srv  0 -0.5
rinp   inps inp  1meg
rinn   inns inn  1meg

xota   vdd 0 inp inn outp outn outp outn vbp vbn p1 p1b p2 p2b pd crp crn fes_ota
cloadp outp 0 2p
cloadn outn 0 2p

.option method=gear reltol=1e-4

.control
set num_threads=1

* Each common mode is swept over +/-150 mV a side. The linear range is
* the span about zero over which the incremental ratio stays within 10 %
* of its value at zero.
let ratio    = vector(3)
let range_lo = vector(3)
let range_hi = vector(3)
let headroom = vector(3)
let level    = 0
foreach common 0.22 0.30 0.40
  alter vcrm dc = $common
  dc vcrd -0.3 0.3 0.005
  let vid   = v(inp) - v(inn)
  let slope = -deriv(vid)
  let mid   = 60
  let zero  = slope[mid]
  let low   = mid
  while low > 0
    if abs(slope[low - 1]/zero - 1) > 0.1
      break
    end
    let low = low - 1
  end
  let high = mid
  while high < 120
    if abs(slope[high + 1]/zero - 1) > 0.1
      break
    end
    let high = high + 1
  end
  let ratio[level]    = zero
  let range_lo[level] = -v(crd)[low]*1e3
  let range_hi[level] = v(crd)[high]*1e3
  let headroom[level] = 1e3*vecmin(v(vdd) - v(xota.tail4))
  let level = level + 1
end

let gm4_ratio         = ratio[1]
let gm4_inverse       = 1/ratio[1]
let gm4_range_mv      = min(range_lo[1], range_hi[1])
let gm4_ratio_low     = ratio[0]
let gm4_range_low_mv  = min(range_lo[0], range_hi[0])
let gm4_ratio_high    = ratio[2]
let gm4_range_high_mv = min(range_lo[2], range_hi[2])
let tail4_headroom_mv = headroom[2]
echo "gm4_ratio = $&gm4_ratio"
echo "gm4_inverse = $&gm4_inverse"
echo "gm4_range_mv = $&gm4_range_mv"
echo "gm4_ratio_low = $&gm4_ratio_low"
echo "gm4_range_low_mv = $&gm4_range_low_mv"
echo "gm4_ratio_high = $&gm4_ratio_high"
echo "gm4_range_high_mv = $&gm4_range_high_mv"
echo "tail4_headroom_mv = $&tail4_headroom_mv"
.endc

.end
