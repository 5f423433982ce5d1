* ideal four-phase 25 % mixer: conversion from RF current to i_d = (i_p - i_n)/2
.param flo=1e9 tlo={1/flo} fif=10e6
irf 0 rf sin(0 1m {flo+fif})
* IDEAL SWITCHES INTO FOUR GROUNDED AMMETERS
* The 2 ps gap between phases keeps the switches from overlapping; it costs about 0.3 % of the
* conversion.
vp0 c0 0 pulse(0 1 0 1p 1p {tlo/4-2p} {tlo})
vp1 c1 0 pulse(0 1 {tlo/4} 1p 1p {tlo/4-2p} {tlo})
vp2 c2 0 pulse(0 1 {tlo/2} 1p 1p {tlo/4-2p} {tlo})
vp3 c3 0 pulse(0 1 {3*tlo/4} 1p 1p {tlo/4-2p} {tlo})
s0 rf a0 c0 0 sw
s1 rf a1 c1 0 sw
s2 rf a2 c2 0 sw
s3 rf a3 c3 0 sw
.model sw sw(vt=0.5 vh=0 ron=1m roff=1e12)
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
rleak rf 0 1e9
.control
tran 2p 200n 0 2p
let idi = (i(va0) - i(va2)) / 2
let c = idi * cos(2*pi*10e6*time)
let s = idi * sin(2*pi*10e6*time)
meas tran ci integ c from=100n to=200n
meas tran si integ s from=100n to=200n
let conv = 2 * sqrt(ci^2 + si^2) / 100n / 1m
echo "conversion = $&conv"
.endc
.end
