* hayrick-front loop stability: the second-order stage's common-mode loops behind the baseband
.include benches/sources.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BASEBAND AND SECOND-ORDER STAGE, TRIM CODE 4
xdut in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn t0 t1 t2 ibias vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias_stage vdd vss complex_biquad
iib ibias 0 30u
iib_stage ibias_stage 0 10u
xtrim t0 t1 t2 trim_pins b0=0 b1=0 b2=1 high={vdd}
xring in_ip in_in in_qp in_qn vss mixer_ring
xloads out_ip out_in out_qp out_qn vss if_loads

* STEPS
* Common-mode steps of 0.5 uA into the I path's first node at 1 us and its output node at 5 us,
* read on each node's feedback actuator. The Q path is the mirror image.
is1p 0 xstage.i1p pwl(0 0 1u 0 1.01u 0.5u)
is1n 0 xstage.i1n pwl(0 0 1u 0 1.01u 0.5u)
is2p 0 out_ip pwl(0 0 5u 0 5.01u 0.5u)
is2n 0 out_in pwl(0 0 5u 0 5.01u 0.5u)

.save v(xstage.cmfbi1) v(xstage.cmfbi2)

.control
tran 2n 9u
meas tran stage1_start find v(xstage.cmfbi1) at=0.99u
meas tran stage1_max max v(xstage.cmfbi1) from=1u to=4.5u
meas tran stage1_min min v(xstage.cmfbi1) from=1u to=4.5u
meas tran stage1_end avg v(xstage.cmfbi1) from=4.5u to=5u
meas tran stage2_start find v(xstage.cmfbi2) at=4.99u
meas tran stage2_max max v(xstage.cmfbi2) from=5u to=8.5u
meas tran stage2_min min v(xstage.cmfbi2) from=5u to=8.5u
meas tran stage2_end avg v(xstage.cmfbi2) from=8.5u to=9u
if stage1_end > stage1_start
  let stage_cmfb1_overshoot_pct = (stage1_max - stage1_end) / abs(stage1_end - stage1_start) * 100
else
  let stage_cmfb1_overshoot_pct = (stage1_end - stage1_min) / abs(stage1_end - stage1_start) * 100
end
if stage2_end > stage2_start
  let stage_cmfb2_overshoot_pct = (stage2_max - stage2_end) / abs(stage2_end - stage2_start) * 100
else
  let stage_cmfb2_overshoot_pct = (stage2_end - stage2_min) / abs(stage2_end - stage2_start) * 100
end
echo "stage_cmfb1_overshoot_pct = $&stage_cmfb1_overshoot_pct"
echo "stage_cmfb2_overshoot_pct = $&stage_cmfb2_overshoot_pct"
.endc
.end
