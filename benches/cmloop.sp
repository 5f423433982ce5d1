* hayrick-front I/Q common-mode loop gain of the first stage and of the second-order stage
.include benches/sources.spice
.param cmi=1 cmq=0 stage_cmi=0 stage_cmq=0

xdut in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn t0 t1 t2 ibias vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias_stage vdd vss complex_biquad
vdd vdd 0 {vdd}
vss vss 0 0
iib ibias 0 30u
iib_stage ibias_stage 0 10u

* TRIM CODE 4
xtrim t0 t1 t2 trim_pins b0=0 b1=0 b2=1 high={vdd}

* IF SOURCE ADMITTANCE AND LOADS
xring in_ip in_in in_qp in_qn vss mixer_ring
xloads out_ip out_in out_qp out_qn vss if_loads

* COMMON-MODE TEST CURRENTS
* Into both I or both Q outputs of the first stage, then of the second-order stage
iip 0 first_ip dc 0 ac {cmi}
iin 0 first_in dc 0 ac {cmi}
iqp 0 first_qp dc 0 ac {cmq}
iqn 0 first_qn dc 0 ac {cmq}
isip 0 out_ip dc 0 ac {stage_cmi}
isin 0 out_in dc 0 ac {stage_cmi}
isqp 0 out_qp dc 0 ac {stage_cmq}
isqn 0 out_qn dc 0 ac {stage_cmq}

.control
* FIRST STAGE
ac dec 50 1k 1g
let aqi = (v(first_qp) + v(first_qn)) / (v(first_ip) + v(first_in))
set qi_plot = $curplot
alterparam cmi=0
alterparam cmq=1
reset
ac dec 50 1k 1g
let aiq = (v(first_ip) + v(first_in)) / (v(first_qp) + v(first_qn))
let loop = db(aiq * {$qi_plot}.aqi)
meas ac peak max loop
echo "cm_loop_gain_db = $&peak"

* SECOND-ORDER STAGE
alterparam cmq=0
alterparam stage_cmi=1
reset
ac dec 50 1k 1g
let aqi = (v(out_qp) + v(out_qn)) / (v(out_ip) + v(out_in))
set stage_qi_plot = $curplot
alterparam stage_cmi=0
alterparam stage_cmq=1
reset
ac dec 50 1k 1g
let aiq = (v(out_ip) + v(out_in)) / (v(out_qp) + v(out_qn))
let loop = db(aiq * {$stage_qi_plot}.aqi)
meas ac stage_peak max loop
echo "stage_cm_loop_gain_db = $&stage_peak"
.endc
.end
