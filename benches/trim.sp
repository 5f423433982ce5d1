* hayrick-front baseband trim template
.param b0=0 b1=0 b2=1 seq=1
.include benches/sources.spice

xdut in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias vdd vss baseband
vdd vdd 0 {vdd}
vss vss 0 0
iib ibias 0 30u

* TRIM PINS
xtrim t0 t1 t2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}

* IF SOURCE
* Quadrature currents; seq=1 puts Q 90 degrees ahead of I (wanted channel).
iip 0 in_ip dc 0 ac 1 0
iin 0 in_in dc 0 ac 1 180
iqp 0 in_qp dc 0 ac 1 {90*seq}
iqn 0 in_qn dc 0 ac 1 {90*seq+180}

* IF SOURCE ADMITTANCE
* C_rf at its budget of 0.1 pF, since this bench has no RF node to measure.
.param crf=0.1p
xring in_ip in_in in_qp in_qn vss mixer_ring length={(1/(2.44e9*crf) - 70)/260*1u}

* LOADS
xloads out_ip out_in out_qp out_qn vss if_loads
