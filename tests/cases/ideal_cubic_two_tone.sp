* ideal cubic i = i_in + c3 i_in^3 (c3 = -5e6 per A^2) read as benches/model_twotone.sp reads its product
* Cosine tones of 20 uA at 100 and 198 MHz; the product at 2 MHz is the phasor 3/4 c3 A^2 conj(B).
i1 0 n sin(0 20u 100meg 0 0 90)
i2 0 n sin(0 20u 198meg 0 0 90)
r1 n 0 1
b1 0 out i = v(n) - 5e6*v(n)*v(n)*v(n)
rout out 0 1
.control
tran 0.2n 1.5u 0 0.2n
let c = v(out) * cos(2 * pi * 2e6 * time)
let s = v(out) * sin(2 * pi * 2e6 * time)
meas tran cv integ c from=1u to=1.5u
meas tran sv integ s from=1u to=1.5u
let product_re = 2 * cv / 0.5u
let product_im = -2 * sv / 0.5u
echo "product_re = $&product_re"
echo "product_im = $&product_im"
.endc
.end
