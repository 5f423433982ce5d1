* hayrick-front loop stability: LNTA level loop, TIA boost and bias loops
.include benches/sources.spice

xdut in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn t0 t1 t2 ibias vdd vss baseband
* The second-order stage loads the baseband; its own loops have a bench of their own.
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias_stage vdd vss complex_biquad
vdd vdd 0 {vdd}
vss vss 0 0
iib ibias 0 30u
iib_stage ibias_stage 0 10u

* TRIM CODE AND IF SOURCE ADMITTANCE
* hayrick.picked sets the code that the trim search picks and the ring from its C_rf probe, whose
* mixer has its LO pins low as this bench's has.
.param b0=0 b1=0 b2=1
xtrim t0 t1 t2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}
xring in_ip in_in in_qp in_qn vss mixer_ring

* LOADS
xloads out_ip out_in out_qp out_qn vss if_loads

* LNTA WITH ITS SOURCE, BIAS AND MIXER, LO LOW
iiref 0 iref 10u
rref iref 0 1meg
rsrc port 0 50
xwire port rf_in bond_wire
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xmixer lnta_out lo lo lo lo lo_bias in_ip in_in in_qp in_qn vss mixer
rlo lo 0 50
* The baseband and the stage here run from their own sinks, so the bias cell's outputs for them
* are terminated by resistors.
rbb_spare vdd ibias_bb 50k
rbq_spare vdd ibias_bq 100k

* STEPS
* A 2 uA step into the LNTA output at 100 ns drives its level loop.
ilnta 0 lnta_out pwl(0 0 100n 0 101n 2u)
* A differential step at 100 ns drives the boost loop. The bias loop takes three common-mode steps
* of 0.2 uA with 1 ns edges after the boost loop has settled: into the I TIA's inputs at 1 us, into
* all four TIA inputs at 3.5 us, which moves the two TIAs' joined loops together, and into the
* shared vref at 6 us, the loop's own reference. Each step stays on, so each is read from where the
* one before has settled.
ibp 0 in_ip pwl(0 0 100n 0 101n 0.2u)
ibn in_in 0 pwl(0 0 100n 0 101n 0.2u)
icp 0 in_ip pwl(0 0 1u 0 1.001u 0.2u)
icn 0 in_in pwl(0 0 1u 0 1.001u 0.2u)
i4ip 0 in_ip pwl(0 0 3.5u 0 3.501u 0.2u)
i4in 0 in_in pwl(0 0 3.5u 0 3.501u 0.2u)
i4qp 0 in_qp pwl(0 0 3.5u 0 3.501u 0.2u)
i4qn 0 in_qn pwl(0 0 3.5u 0 3.501u 0.2u)
ivref 0 xdut.vref pwl(0 0 6u 0 6.001u 0.2u)
* The first stage's output common modes, read without loading them.
bcmi cm_i 0 v='(v(first_ip) + v(first_in)) / 2'
bcmq cm_q 0 v='(v(first_qp) + v(first_qn)) / 2'

.tran 0.2n 8.5u
.meas tran lnta_start find v(xlnta.pfeed) at=99n
.meas tran lnta_max max v(xlnta.pfeed) from=100n to=5u
.meas tran lnta_min min v(xlnta.pfeed) from=100n to=5u
.meas tran lnta_end avg v(xlnta.pfeed) from=5.5u to=6u
.meas tran lnta_overshoot_pct param='(lnta_end > lnta_start ? (lnta_max - lnta_end) : (lnta_end - lnta_min)) / abs(lnta_end - lnta_start) * 100'
.meas tran boost_start find v(xdut.xtia_i.boost_p) at=99n
.meas tran boost_max max v(xdut.xtia_i.boost_p) from=100n to=200n
.meas tran boost_min min v(xdut.xtia_i.boost_p) from=100n to=200n
.meas tran boost_end avg v(xdut.xtia_i.boost_p) from=250n to=300n
.meas tran boost_overshoot_pct param='(boost_end > boost_start ? (boost_max - boost_end) : (boost_end - boost_min)) / abs(boost_end - boost_start) * 100'
* Each bias-loop read: the peak beyond the settled change, from the edge to 2.5 us after it, as a
* percentage of that change; settled is the mean of the last 0.5 us.
.meas tran bias_i_start find v(xdut.xtia_i.cmfb) at=0.99u
.meas tran bias_i_max max v(xdut.xtia_i.cmfb) from=1u to=3.5u
.meas tran bias_i_min min v(xdut.xtia_i.cmfb) from=1u to=3.5u
.meas tran bias_i_end avg v(xdut.xtia_i.cmfb) from=3u to=3.5u
.meas tran bias_i_pct param='(bias_i_end > bias_i_start ? (bias_i_max - bias_i_end) : (bias_i_end - bias_i_min)) / abs(bias_i_end - bias_i_start) * 100'
.meas tran bias_iq_i_start find v(xdut.xtia_i.cmfb) at=3.49u
.meas tran bias_iq_i_max max v(xdut.xtia_i.cmfb) from=3.5u to=6u
.meas tran bias_iq_i_min min v(xdut.xtia_i.cmfb) from=3.5u to=6u
.meas tran bias_iq_i_end avg v(xdut.xtia_i.cmfb) from=5.5u to=6u
.meas tran bias_iq_i_pct param='(bias_iq_i_end > bias_iq_i_start ? (bias_iq_i_max - bias_iq_i_end) : (bias_iq_i_end - bias_iq_i_min)) / abs(bias_iq_i_end - bias_iq_i_start) * 100'
.meas tran bias_iq_q_start find v(xdut.xtia_q.cmfb) at=3.49u
.meas tran bias_iq_q_max max v(xdut.xtia_q.cmfb) from=3.5u to=6u
.meas tran bias_iq_q_min min v(xdut.xtia_q.cmfb) from=3.5u to=6u
.meas tran bias_iq_q_end avg v(xdut.xtia_q.cmfb) from=5.5u to=6u
.meas tran bias_iq_q_pct param='(bias_iq_q_end > bias_iq_q_start ? (bias_iq_q_max - bias_iq_q_end) : (bias_iq_q_end - bias_iq_q_min)) / abs(bias_iq_q_end - bias_iq_q_start) * 100'
.meas tran bias_vref_i_start find v(cm_i) at=5.99u
.meas tran bias_vref_i_max max v(cm_i) from=6u to=8.5u
.meas tran bias_vref_i_min min v(cm_i) from=6u to=8.5u
.meas tran bias_vref_i_end avg v(cm_i) from=8u to=8.5u
.meas tran bias_vref_i_pct param='(bias_vref_i_end > bias_vref_i_start ? (bias_vref_i_max - bias_vref_i_end) : (bias_vref_i_end - bias_vref_i_min)) / abs(bias_vref_i_end - bias_vref_i_start) * 100'
.meas tran bias_vref_q_start find v(cm_q) at=5.99u
.meas tran bias_vref_q_max max v(cm_q) from=6u to=8.5u
.meas tran bias_vref_q_min min v(cm_q) from=6u to=8.5u
.meas tran bias_vref_q_end avg v(cm_q) from=8u to=8.5u
.meas tran bias_vref_q_pct param='(bias_vref_q_end > bias_vref_q_start ? (bias_vref_q_max - bias_vref_q_end) : (bias_vref_q_end - bias_vref_q_min)) / abs(bias_vref_q_end - bias_vref_q_start) * 100'
* The row's figure: the worst of the five reads.
.meas tran bias_overshoot_pct param='max(max(max(bias_i_pct, bias_iq_i_pct), max(bias_iq_q_pct, bias_vref_i_pct)), bias_vref_q_pct)'
