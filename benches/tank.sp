VCO tank impedance at resonance with the core disabled, at both band ends, core with loads
.include core_fixture.inc
ven ens 0 0
ren ens en 1k

* test current into VP, out of VN
itest vn vp dc 0 ac 1

.control
set num_threads=1

* highest band end, then lowest
foreach setting 0 1
 if $setting = 0
  set rawfile = tank_high.raw
  set names = ( f_high_ghz z_high_ohm zpeak_high_ohm )
  alterparam code0=0
  alterparam code1=0
  alterparam code2=0
  alterparam code3=0
  alterparam tune=1
 else
  set rawfile = tank_low.raw
  set names = ( f_low_ghz z_low_ohm zpeak_low_ohm )
  alterparam code0=1
  alterparam code1=1
  alterparam code2=1
  alterparam code3=1
  alterparam tune=0
 end
 reset

 * resonance where the impedance turns from inductive to capacitive
 ac lin 901 1.6g 3.4g
 let z = v(vp) - v(vn)
 meas ac fres when vp(z)=0 cross=1
 meas ac zres find vr(z) at=fres
 meas ac zpeak max vm(z)
 let fghz = fres/1e9
 echo "$names[1] = $&fghz"
 echo "$names[2] = $&zres"
 echo "$names[3] = $&zpeak"
 set fres = "$&fres"
 destroy all

 * every node voltage at resonance, for the loss by net
 ac lin 1 $fres $fres
 write $rawfile
 destroy all
end
.endc
.end
