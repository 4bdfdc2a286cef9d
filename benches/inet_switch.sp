inet_switch: fes_inet switch resistance and gating
* ----------------------------------------------------------------
* inet_switch.sp   fes_inet switch resistance and gating testbench
* ----------------------------------------------------------------

* Two copies of fes_inet share the control levels. Copy A holds its
* summing nodes on sources, so the real part of the impedance seen from
* each driven end is the on-resistance of the switch in series with
* purely capacitive loads. Copy B has its summing nodes on 1 Mohm and is
* driven from one end at a time, and the size of the response on each
* switched node tells whether that switch conducts.

.param mp1=1 mshrt=0 mrst=0
.param aio=1 avc=0
.param binp=0 binn=0 boutp=0 boutn=0 bvcmi=0
.param vbridge=0.54 vout=0.55 vcm=0.3

* ----------------------------------------------------------------
* Supply and control levels
* ----------------------------------------------------------------
VDD    vdd   0  {vdd}
VP1    p1    0  {mp1*vdd}
VP1B   p1b   0  {(1-mp1)*vdd}
VP2    p2    0  {(1-mp1)*vdd}
VP2B   p2b   0  {mp1*vdd}
VSHRT  shrt  0  {mshrt*vdd}
VRST   rst   0  {mrst*vdd}

* ----------------------------------------------------------------
* Copy A, resistance
* ----------------------------------------------------------------
VINPA  inpa  0  dc {vbridge} ac {aio}
VINNA  inna  0  dc {vbridge} ac {aio}
VOUTPA outpa 0  dc {vout}    ac {aio}
VOUTNA outna 0  dc {vout}    ac {aio}
VCMIA  vcmia 0  dc {vcm}     ac {avc}
VSPA   spa   0  dc {vcm}
VSNA   sna   0  dc {vcm}
XA vdd 0 inpa inna spa sna outpa outna vcmia p1 p1b p2 p2b rst shrt fes_inet

* ----------------------------------------------------------------
* Copy B, gating
* ----------------------------------------------------------------
VINPB  inpb  0  dc {vbridge} ac {binp}
VINNB  innb  0  dc {vbridge} ac {binn}
VOUTPB outpb 0  dc {vout}    ac {boutp}
VOUTNB outnb 0  dc {vout}    ac {boutn}
VCMIB  vcmib 0  dc {vcm}     ac {bvcmi}
VCMB   cmb   0  dc {vcm}
RSPB   spb   cmb 1meg
RSNB   snb   cmb 1meg
XB vdd 0 inpb innb spb snb outpb outnb vcmib p1 p1b p2 p2b rst shrt fes_inet

.control
set num_threads=1
setplot const
let ron_chin = 0
let ron_chfb = 0
let ron_rs = 0
let errors = 0
let checked = 0

* ----------------------------------------------------------------
* Expected switch states
* ----------------------------------------------------------------
* order: AP-INP AP-INN AN-INN AN-INP FP-OUTN FN-OUTP FP-OUTP FN-OUTN
*        RS-SP RS-SN RS-FP RS-FN
* modes: 1 normal P1, 2 normal P2, 3 SHRT in P1, 4 SHRT in P2,
*        5 RST in P1, 6 RST and SHRT in P2
compose expect1 values 1 0 1 0 1 1 0 0 0 0 0 0
compose expect2 values 0 1 0 1 0 0 1 1 0 0 0 0
compose expect3 values 0 1 1 0 1 1 0 0 0 0 0 0
compose expect4 values 0 1 1 0 0 0 1 1 0 0 0 0
compose expect5 values 1 0 1 0 0 0 0 0 1 1 1 1
compose expect6 values 0 1 1 0 0 0 0 0 1 1 1 1
compose state values 0 0 0 0 0 0 0 0 0 0 0 0

foreach mode 1 2 3 4 5 6
  if $mode eq 1
    alterparam mp1 = 1
    alterparam mshrt = 0
    alterparam mrst = 0
  end
  if $mode eq 2
    alterparam mp1 = 0
    alterparam mshrt = 0
    alterparam mrst = 0
  end
  if $mode eq 3
    alterparam mp1 = 1
    alterparam mshrt = 1
    alterparam mrst = 0
  end
  if $mode eq 4
    alterparam mp1 = 0
    alterparam mshrt = 1
    alterparam mrst = 0
  end
  if $mode eq 5
    alterparam mp1 = 1
    alterparam mshrt = 0
    alterparam mrst = 1
  end
  if $mode eq 6
    alterparam mp1 = 0
    alterparam mshrt = 1
    alterparam mrst = 1
  end
  if $mode ge 5
    alterparam aio = 0
    alterparam avc = 1
  else
    alterparam aio = 1
    alterparam avc = 0
  end

  * drives: 1 INP, 2 INN, 3 OUTP, 4 OUTN, 5 VCMI
  foreach drive 1 2 3 4 5
    alterparam binp = 0
    alterparam binn = 0
    alterparam boutp = 0
    alterparam boutn = 0
    alterparam bvcmi = 0
    if $drive eq 1
      alterparam binp = 1
    end
    if $drive eq 2
      alterparam binn = 1
    end
    if $drive eq 3
      alterparam boutp = 1
    end
    if $drive eq 4
      alterparam boutn = 1
    end
    if $drive eq 5
      alterparam bvcmi = 1
    end
    reset
    ac lin 1 1meg 1meg

    * copy B responses
    if $drive eq 1
      let const.state[0] = mag(v(xb.ap))
      let const.state[3] = mag(v(xb.an))
    end
    if $drive eq 2
      let const.state[1] = mag(v(xb.ap))
      let const.state[2] = mag(v(xb.an))
    end
    if $drive eq 4
      let const.state[4] = mag(v(xb.fp))
      let const.state[7] = mag(v(xb.fn))
    end
    if $drive eq 3
      let const.state[5] = mag(v(xb.fn))
      let const.state[6] = mag(v(xb.fp))
    end
    if $drive eq 5
      let const.state[8] = mag(v(spb))
      let const.state[9] = mag(v(snb))
      let const.state[10] = mag(v(xb.fp))
      let const.state[11] = mag(v(xb.fn))
    end

    * copy A resistances, taken once a mode
    if $drive eq 1
      if $mode le 2
        let r_inp = real(1/(-i(vinpa)))
        let r_inn = real(1/(-i(vinna)))
        let r_outp = real(1/(-i(voutpa)))
        let r_outn = real(1/(-i(voutna)))
        echo "mode $mode chin ends INP $&r_inp INN $&r_inn ohm, chfb ends OUTP $&r_outp OUTN $&r_outn ohm"
        let worst = (r_inp + r_inn + abs(r_inp - r_inn))/2
        let const.ron_chin = (const.ron_chin + worst + abs(const.ron_chin - worst))/2
        let worst = (r_outp + r_outn + abs(r_outp - r_outn))/2
        let const.ron_chfb = (const.ron_chfb + worst + abs(const.ron_chfb - worst))/2
      end
      if $mode ge 5
        let r_sp = real(1/i(vspa))
        let r_sn = real(1/i(vsna))
        echo "mode $mode rs SP $&r_sp SN $&r_sn ohm"
        let worst = (r_sp + r_sn + abs(r_sp - r_sn))/2
        let const.ron_rs = (const.ron_rs + worst + abs(const.ron_rs - worst))/2
      end
    end
  end

  * compare with the expected states
  let expect = const.expect$mode
  let good = (expect gt 0.5) * (const.state gt 0.7) + (expect lt 0.5) * (const.state lt 0.3)
  let bad = length(good) - length(good)*mean(good)
  let const.errors = const.errors + bad
  let const.checked = const.checked + length(good)
  echo "mode $mode measured states:"
  print const.state
  echo "mode $mode switches in the wrong state: $&bad"
end

* ----------------------------------------------------------------
* Figures
* ----------------------------------------------------------------
let gating_ok = (const.errors eq 0) * (const.checked eq 72)
echo "ron_chin_ohm = $&const.ron_chin"
echo "ron_chfb_ohm = $&const.ron_chfb"
echo "ron_rs_ohm = $&const.ron_rs"
echo "gating_errors = $&const.errors"
echo "gating_ok = $&gating_ok"
.endc

.end
