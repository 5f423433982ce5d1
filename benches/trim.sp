* hayrick-front trim: the baseband and second-order stage with quadrature currents, template of the trim-code search
.include benches/sources.spice
.param b0=0 b1=0 b2=1 seq=1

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
* Quadrature currents; seq=1 puts Q 90 degrees ahead of I (wanted channel), seq=-1 is the image.
* They reach the baseband through the mixer's IF source admittance and the ammeters at its inputs.
iip 0 source_ip dc 0 ac 1 0
iin 0 source_in dc 0 ac 1 180
iqp 0 source_qp dc 0 ac 1 {90*seq}
iqn 0 source_qn dc 0 ac 1 {90*seq+180}
xring source_ip source_in source_qp source_qn vss mixer_ring
vinput_ip source_ip in_ip 0
vinput_in source_in in_in 0
vinput_qp source_qp in_qp 0
vinput_qn source_qn in_qn 0
.end
