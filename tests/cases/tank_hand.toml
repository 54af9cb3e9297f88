# Hand case: 1 nH, 1 ohm, Cp 10 fF, 0.5 pF port shunts, skin effect negligible
# (a 1 nm line of 1000 S/m has a skin depth of centimetres)

[design]
frequency_ghz = 1.5915494309189535
qd_target = 9.0

[winding]
ls_nh = 1.0
rs_dc_ohm = 1.0
thickness_um = 0.001
conductivity_s_per_m = 1e3

[coupling]
cp_ff = 10.0
rp_ohm = 1e-6

[port1]
cox_ff = 1000.0
csub_ff = 1000.0
rsub_ohm = 1e15

[port2]
cox_ff = 1000.0
csub_ff = 1000.0
rsub_ohm = 1e15
