* hayrick-front model parameters at IF: first stage's third-order product from two out-of-band tones on I
.include benches/sources.spice
.param b0=0 b1=0 b2=1
.param tone=20u

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BASEBAND, LOADED BY THE SECOND-ORDER STAGE
xdut in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn t0 t1 t2 ibias vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias_stage vdd vss complex_biquad
iib ibias 0 30u
iib_stage ibias_stage 0 10u
xtrim t0 t1 t2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}
xloads out_ip out_in out_qp out_qn vss if_loads

* IF SOURCE
* Differential cosine currents of 100 and 198 MHz into I only, whose third-order product lands
* at 2 MHz; the AC source on I reads Z_II there. Q sees only the mixer's IF source admittance.
iip1 0 source_ip dc 0 ac 1 sin(0 {tone} 100meg 0 0 90)
iip2 0 source_ip dc 0 sin(0 {tone} 198meg 0 0 90)
iin1 source_in 0 dc 0 ac 1 sin(0 {tone} 100meg 0 0 90)
iin2 source_in 0 dc 0 sin(0 {tone} 198meg 0 0 90)
xring source_ip source_in in_qp in_qn vss mixer_ring
vinput_ip source_ip in_ip 0
vinput_in source_in in_in 0

.control
ac lin 1 2meg 2meg
let zii = (v(first_ip) - v(first_in)) / ((i(vinput_ip) - i(vinput_in)) / 2)
let zii_re = real(zii)
let zii_im = imag(zii)
echo "zii_re = $&zii_re"
echo "zii_im = $&zii_im"
destroy all

* The window holds one period of the 2 MHz product and whole periods of both tones.
tran 0.2n 1.5u 0 0.2n
let id = (i(vinput_ip) - i(vinput_in)) / 2
let vi = v(first_ip) - v(first_in)
let c = vi * cos(2 * pi * 2e6 * time)
let s = vi * sin(2 * pi * 2e6 * time)
meas tran cv integ c from=1u to=1.5u
meas tran sv integ s from=1u to=1.5u
let c1 = id * cos(2 * pi * 100e6 * time)
let s1 = id * sin(2 * pi * 100e6 * time)
let c2 = id * cos(2 * pi * 198e6 * time)
let s2 = id * sin(2 * pi * 198e6 * time)
meas tran ca integ c1 from=1u to=1.5u
meas tran sa integ s1 from=1u to=1.5u
meas tran cb integ c2 from=1u to=1.5u
meas tran sb integ s2 from=1u to=1.5u
let product_re = 2 * cv / 0.5u
let product_im = -2 * sv / 0.5u
let first_re = 2 * ca / 0.5u
let first_im = -2 * sa / 0.5u
let second_re = 2 * cb / 0.5u
let second_im = -2 * sb / 0.5u
echo "product_re = $&product_re"
echo "product_im = $&product_im"
echo "first_re = $&first_re"
echo "first_im = $&first_im"
echo "second_re = $&second_re"
echo "second_im = $&second_im"
.endc
.end
