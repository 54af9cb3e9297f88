VCO detector slope: differential 2.44 GHz drive from 0.3 to 1.5 Vpp, test mode on
.param vppd=0.45

* supply
vdd vdd 0 {vdd}

* enable held high and test mode, through source resistance
ven ens 0 {vdd}
ren ens en 1k
vtm tms 0 {vdd}
rtm tms tm 1k

* differential drive through 50 ohm, common mode at half the supply
vsp sp 0 sin({vdd/2} {vppd/4} 2.44g 0 0 0)
vsn sn 0 sin({vdd/2} {vppd/4} 2.44g 0 0 180)
rsp sp vp 50
rsn sn vn 50

* detector and pin loads
xdet vp vn en tm det dref vdd 0 vco_detector
cdet det 0 10p
cdref dref 0 10p

.control
set num_threads=1
save vp vn det dref
set failed = 0

* the slope takes 0.45 and 0.9 Vpp, the other levels give the datasheet's curve
foreach level 030 045 060 075 090 120 150
  let drive = $level/100
  alterparam vppd=$&drive
  reset
  tran 10p 120n 0 10p

  * seed every result so that a failed measure is caught
  let vd = v(det) - v(dref)
  let vin = v(vp) - v(vn)
  let dpre = -1e9
  let dwin = -1e9
  let vpp = -1e9
  meas tran dpre avg vd from=90n to=105n
  meas tran dwin avg vd from=105n to=120n
  meas tran vpp pp vin from=105n to=120n

  * a window past the end of a cut-short run reads 0, so check the end time too
  let tend = time[length(time) - 1]
  if tend < 1.199e-7 | dpre < -1e8 | dwin < -1e8 | vpp < -1e8
    echo "detector: measurement failed at $level"
    set failed = 1
  end

  * the slope's window must open on a settled output; the curve's other levels
  * only report how far they still move, because a large swing settles slower
  let drift = abs(dwin - dpre)
  if $level = 045 | $level = 090
    if drift > 1e-3
      echo "detector: DET - DREF still moving by $&drift V before the window at $level"
      set failed = 1
    end
  end
  set d$level = "$&dwin"
  set v$level = "$&vpp"
  echo "detector_curve drive_vpp $&drive vpp $&vpp det_v $&dwin drift_v $&drift"
end

if $failed = 1
  quit 1
end
let slope = ($d090 - $d045) / ($v090 - $v045)
echo "slope_v_per_vpp = $&slope"
echo "det_045_v = $d045"
echo "det_090_v = $d090"
echo "vpp_045_v = $v045"
echo "vpp_090_v = $v090"
.endc
.end
