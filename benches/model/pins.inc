* Reference through a meter and band-code pins through source resistance, from the code parameter
viref iref irefs 0
iref irefs 0 50u
rirefout irefs 0 1meg
vc0 c0s 0 {vdd*(code - 2*floor(code/2))}
rc0 c0s code0 1k
vc1 c1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rc1 c1s code1 1k
vc2 c2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rc2 c2s code2 1k
vc3 c3s 0 {vdd*floor(code/8)}
rc3 c3s code3 1k
