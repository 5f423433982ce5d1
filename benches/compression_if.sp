* hayrick-front in-band compression at the IF: baseband and second-order stage with quadrature currents at 2 MHz
.include benches/sources.spice
.param b0=0 b1=0 b2=1
.param level=0.1u

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BASEBAND AND SECOND-ORDER STAGE
xdut in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn t0 t1 t2 ibias vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias_stage vdd vss complex_biquad
iib ibias 0 30u
iib_stage ibias_stage 0 10u
xtrim t0 t1 t2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}
xloads out_ip out_in out_qp out_qn vss if_loads

* IF SOURCE
* The wanted sequence at 2 MHz, Q 90 degrees ahead of I, through the mixer's IF source admittance
iip 0 source_ip dc 0 sin(0 {level} 2meg 0 0 0)
iin source_in 0 dc 0 sin(0 {level} 2meg 0 0 0)
iqp 0 source_qp dc 0 sin(0 {level} 2meg 0 0 90)
iqn source_qn 0 dc 0 sin(0 {level} 2meg 0 0 90)
xring source_ip source_in source_qp source_qn vss mixer_ring
vinput_ip source_ip in_ip 0
vinput_in source_in in_in 0
vinput_qp source_qp in_qp 0
vinput_qn source_qn in_qn 0

.save i(vinput_ip) i(vinput_in) v(first_ip) v(first_in) v(out_ip) v(out_in)

* LEVELS
* hayrick.compression sets level and reads, over two IF periods after 2 us (eight time constants
* of the complex poles), the 2 MHz amplitude of i_d, of the first stage's and of the IP's
* differential I output.
.control
tran 2n 3u 0 2n
let id = (i(vinput_ip) - i(vinput_in)) / 2
let first = v(first_ip) - v(first_in)
let out = v(out_ip) - v(out_in)
let c = id * cos(2 * pi * 2e6 * time)
let s = id * sin(2 * pi * 2e6 * time)
meas tran id_c integ c from=2u to=3u
meas tran id_s integ s from=2u to=3u
let c = first * cos(2 * pi * 2e6 * time)
let s = first * sin(2 * pi * 2e6 * time)
meas tran first_c integ c from=2u to=3u
meas tran first_s integ s from=2u to=3u
let c = out * cos(2 * pi * 2e6 * time)
let s = out * sin(2 * pi * 2e6 * time)
meas tran out_c integ c from=2u to=3u
meas tran out_s integ s from=2u to=3u
let id_a = 2 * sqrt(id_c^2 + id_s^2) / 1u
let first_v = 2 * sqrt(first_c^2 + first_s^2) / 1u
let out_v = 2 * sqrt(out_c^2 + out_s^2) / 1u
echo "level_id_a = $&id_a"
echo "level_first_v = $&first_v"
echo "level_out_v = $&out_v"
.endc
.end
