* hayrick-front I/Q common-mode loop gain
.include benches/sources.spice
.param cmi=1 cmq=0

xdut in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias vdd vss baseband
vdd vdd 0 {vdd}
vss vss 0 0
iib ibias 0 30u

* TRIM CODE 4
xtrim t0 t1 t2 trim_pins b0=0 b1=0 b2=1 high={vdd}

* IF SOURCE ADMITTANCE AND LOADS
xring in_ip in_in in_qp in_qn vss mixer_ring
xloads out_ip out_in out_qp out_qn vss if_loads

* COMMON-MODE TEST CURRENTS
iip 0 out_ip dc 0 ac {cmi}
iin 0 out_in dc 0 ac {cmi}
iqp 0 out_qp dc 0 ac {cmq}
iqn 0 out_qn dc 0 ac {cmq}

.control
ac dec 50 1k 1g
let aqi = (v(out_qp) + v(out_qn)) / (v(out_ip) + v(out_in))
set qi_plot = $curplot
alterparam cmi=0
alterparam cmq=1
reset
ac dec 50 1k 1g
let aiq = (v(out_ip) + v(out_in)) / (v(out_qp) + v(out_qn))
let loop = db(aiq * {$qi_plot}.aqi)
meas ac peak max loop
echo "cm_loop_gain_db = $&peak"
.endc
.end
