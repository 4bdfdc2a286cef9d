tmux: fes_tmux on-resistance and selection
* ----------------------------------------------------------------
* tmux.sp   fes_tmux on-resistance and selection testbench
* ----------------------------------------------------------------

* The on-resistance is the DC drop across the switch over its current
* into the tester load, at each OUTP level of the swing. The swing ends
* at 1.1 V or 0.15 V below the supply. A small-signal ratio would read
* the slope of the drop instead, which turns negative near the top.

.param sel=1 vo=0.5

* ----------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------
VDD    vdd      0  {vdd}
VTSEL  tsel_src 0  {sel*vdd}
RTSEL  tsel_src tsel 1k
VOUTP  outp     0  {vo}

* test current, a PMOS mirror copy of 0.25 uA as the bias block makes it
IREF   mirror   0  0.25u
XMPR   mirror mirror vdd vdd sg13_lv_pmos w=2u l=2u
XMPT   itst_m mirror vdd vdd sg13_lv_pmos w=2u l=2u
VMI    itst_m   itst 0

XDUT vdd 0 outp itst tsel atest fes_tmux

* tester load, 1 Mohm and 10 pF
XRL    atest 0 0 rppd w=0.5u l=1923u
XCL    atest 0 cap_cmim w=81.6u l=81.6u

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
setplot const
let ron_max = 0
let ron_at = 0
let upper = 1.1
let atest_low = 0
let atest_high = 0
let ron_itst = 0
let leak = 0

* ----------------------------------------------------------------
* OUTP selected
* ----------------------------------------------------------------
op
let const.upper = (1.1 + (v(vdd) - 0.15) - abs(1.1 - (v(vdd) - 0.15)))/2
echo "OUTP swing checked from 0.15 V to $&const.upper V"
foreach level 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1
  if $level le const.upper + 1e-6
    alterparam vo = $level
    reset
    op
    let ron = (v(outp) - v(atest))/(-i(voutp))
    echo "OUTP $level V: $&ron ohm"
    if ron gt const.ron_max
      let const.ron_max = ron
      let const.ron_at = $level
    end
  end
end

* ----------------------------------------------------------------
* ITST selected
* ----------------------------------------------------------------
alterparam sel = 0
alterparam vo = 0.15
reset
op
let const.atest_low = v(atest)
let const.ron_itst = (v(itst) - v(atest))/i(vmi)
alterparam vo = $&const.upper
reset
op
let const.atest_high = v(atest)
let const.leak = abs(const.atest_high - const.atest_low)*1e6
echo "ITST selected: ATEST $&const.atest_low V with OUTP at 0.15 V, $&const.atest_high V at the top"

* ----------------------------------------------------------------
* Figures
* ----------------------------------------------------------------
echo "ron_tmux_ohm = $&const.ron_max"
echo "ron_tmux_at_v = $&const.ron_at"
echo "ron_itst_ohm = $&const.ron_itst"
echo "atest_itst_v = $&const.atest_high"
echo "atest_shift_uv = $&const.leak"
.endc

.end
