VCO noise at the band ends and at both varactor knees of code 0, tuning curve and supply pushing, core with loads
.include core_fixture.inc
.param rshort=1e12 enable=1 vmean=0.5 shifta=0 shiftb=0
.csparam vnominal = {vdd}

ven ens 0 {enable*vdd}
ren ens en 1k

* noiseless shorts to the mean bias, closed only for the noise runs
rshortp vp mid {rshort} noisy=0
rshortn vn mid {rshort} noisy=0
* noise input reference, unconnected
vnoiseref nref 0 dc 0 ac 1
rnoiseref nref 0 1k noisy=0

vmid mid 0 {vmean}

* differential test current for the loop gain
itest vp vn dc 0 ac 1

* kick from the EN-high operating point, about 0.4 V across the tank
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

* each varactor section's gate common mode and bias, read by noiseless sources
egatea gatea 0 poly(2) xcore.xvar.gpa 0 xcore.xvar.gna 0 0 0.5 0.5
egateb gateb 0 poly(2) xcore.xvar.gpb 0 xcore.xvar.gnb 0 0 0.5 0.5
ebiasa biasa 0 xcore.xvar.vba 0 1
ebiasb biasb 0 xcore.vbb 0 1

* small currents into the biases, for each section's share of KVCO
ishifta 0 xcore.xvar.vba dc {shifta}
ishiftb 0 xcore.vbb dc {shiftb}

.control
set num_threads=1
let nominal = vnominal
set vdd0 = "$&nominal"
alterparam tune=0

* Runs 0 and 1 are the band ends, 2 to 10 step VTUNE over 0 to VDD at code 0,
* 11 and 12 sit at the steepest step below and above VDD/2 (the two knees),
* 13 to 18 move VDD 50 mV either way with VTUNE held in volts at 0, at the
* steeper knee and at VDD, and 19 to 22 lift each section's bias at each knee.
set kvlow = -1e30
set kvhigh = -1e30
set lowstep = 0
set highstep = 0
set fprev = 0
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
 set code = 0
 set supply = $vdd0
 set noisy = 0
 if $run = 0
  set tag = pnoise_point
  set setting = 0
  let volts = $vdd0
  set noisy = 1
 end
 if $run = 1
  set tag = pnoise_point
  set setting = 1
  set code = 1
  let volts = 0
  set noisy = 1
 end
 if $run > 1
  if $run < 11
   set tag = kvco_point
   let step = $run - 2
   set step = "$&step"
   let volts = $step*$vdd0/8
  end
 end
 if $run = 11
  set tag = peak_point
  set knee = 0
  let volts = ($lowstep - 0.5)*$vdd0/8
  set vlow = "$&volts"
  set noisy = 1
 end
 if $run = 12
  set tag = peak_point
  set knee = 1
  let volts = ($highstep - 0.5)*$vdd0/8
  set vhigh = "$&volts"
  set noisy = 1

  * hold pushing's middle point at the steeper knee
  set vpeak = $vlow
  if $kvhigh > $kvlow
   set vpeak = $vhigh
  end
 end
 set shifta = 0
 set shiftb = 0
 if $run > 18
  set tag = shift_point
  let knee = floor(($run - 19)/2)
  let section = $run - 18 - 2*knee
  set knee = "$&knee"
  set section = "$&section"
  let volts = $vlow
  if $knee = 1
   let volts = $vhigh
  end
  if $section = 1
   set shifta = 10u
  else
   set shiftb = 10u
  end
 end
 if $run > 12
  if $run < 19
   set tag = push_point
   let which = floor(($run - 13)/2)
   let side = $run - 13 - 2*which
   let volts = 0
   if which = 1
    let volts = $vpeak
   end
   if which = 2
    let volts = $vdd0
   end
   let moved = $vdd0 + 0.1*side - 0.05
   set supply = "$&moved"
  end
 end
 set volts = "$&volts"

 * settle the oscillation and take its frequency and mean bias
 alterparam code0=$code
 alterparam code1=$code
 alterparam code2=$code
 alterparam code3=$code
 alterparam tunev=$volts
 alterparam vdd=$supply
 alterparam shifta=$shifta
 alterparam shiftb=$shiftb
 alterparam rshort=1e12
 alterparam enable=1
 reset
 save vp vn biasa biasb
 tran 5p 20n
 let vd = v(vp) - v(vn)
 meas tran apre pp vd from=9n to=12n
 meas tran awin pp vd from=12n to=20n
 meas tran tfirst when vd=0 rise=1 from=12n
 meas tran tlast when vd=0 rise=15 from=12n
 meas tran meanp avg v(vp) from=12n to=20n
 meas tran meann avg v(vn) from=12n to=20n
 meas tran meana avg v(biasa) from=12n to=20n
 meas tran meanb avg v(biasb) from=12n to=20n
 let f0 = 14/(tlast - tfirst)
 let vcm = (meanp + meann)/2
 set f0 = "$&f0"
 set vcm = "$&vcm"
 set apre = "$&apre"
 set awin = "$&awin"
 set meana = "$&meana"
 set meanb = "$&meanb"
 destroy all
 set point = "f_hz $f0 pre_vpp $apre win_vpp $awin vtune_v $volts vdd_v $supply"

 * keep the steepest step below and above VDD/2
 if $run > 2
  if $run < 11
   let slope = ($f0 - $fprev)*8/$vdd0
   if $step < 5
    if slope > $kvlow
     set kvlow = "$&slope"
     set lowstep = $step
    end
   else
    if slope > $kvhigh
     set kvhigh = "$&slope"
     set highstep = $step
    end
   end
  end
 end
 set fprev = $f0

 if $noisy = 0
  if $run < 11
   echo "$tag step $step $point"
  end
  if $run > 12
   if $run < 19
    echo "$tag $point"
   end
  end
  if $run > 18
   if $section = 1
    echo "$tag knee $knee section $section $point bias_v $meana"
   else
    echo "$tag knee $knee section $section $point bias_v $meanb"
   end
  end
 else
  * small-signal tank conductance with the pair on and off
  alterparam enable=1
  reset
  ac lin 1 $f0 $f0
  let gon = real(1/(v(vp) - v(vn)))
  set gon = "$&gon"
  destroy all
  alterparam enable=0
  reset
  ac lin 1 $f0 $f0
  let goff = real(1/(v(vp) - v(vn)))
  let loopgain = 1 - $gon/goff
  set loopgain = "$&loopgain"
  destroy all

  * noise current into the shorts at the oscillation's mean bias
  alterparam enable=1
  alterparam rshort=1
  alterparam vmean=$vcm
  reset
  noise v(vp,vn) vnoiseref lin 1 $f0 $f0
  let density = onoise_spectrum^2/4
  set density = "$&density"
  destroy all
  set point = "$point vcm $vcm density_a2hz $density loop_gain $loopgain"
  if $run < 11
   echo "$tag setting $setting $point"
  else
   * noise of each section's gate common mode and bias at 1 MHz
   echo "$tag knee $knee $point"
   set sections = ( a b )
   foreach section 1 2
    set name = $sections[$section]
    noise v(gate$name) vnoiseref lin 1 1e6 1e6
    let gate = onoise_spectrum^2
    set gate = "$&gate"
    destroy all
    noise v(bias$name) vnoiseref lin 1 1e6 1e6
    let bias = onoise_spectrum^2
    set bias = "$&bias"
    destroy all
    if $section = 1
     set level = $meana
    else
     set level = $meanb
    end
    echo "section_point knee $knee section $section gate_v2hz $gate bias_v2hz $bias bias_v $level"
   end
  end
 end
end
.endc
.end
