# Pair capacitance from the table cases (table_nmos.csv, table_pmos.csv)

[band]
f_low_ghz = 1.2732395447351628
f_high_ghz = 1.5915494309189535
ratio_min = 1.28

[fixed]
loads_pf = 1.0
bank_off_pf = 1.0
varactor_min_pf = 1.0
wiring_pf = 1.0

[bank]
bits = 4
varactor_steps = 2.0

[mim_factor]
tt = 1.0
slow = 1.1
fast = 0.9

[varactor]
min_steps = 1.5

[varactor.tt]
cmin_pf = 1.0
cmax_pf = 1.6

[varactor.slow]
cmin_pf = 1.0
cmax_pf = 1.6

[varactor.fast]
cmin_pf = 1.0
cmax_pf = 1.6
[pair]
corner = "tt"
nmos = { l_um = 0.13, gm_id = 14.0, width_um = 10.0 }
pmos = { l_um = 0.13, gm_id = 14.0, width_um = 20.0 }
