* hayrick-front start-up: supply and reference ramp in 1 us with the LO pins low
.include benches/sources.spice

.param ramp=1u
.param iref_on=1

* SUPPLY AND REFERENCE
* The DC values give the operating point; the transient starts from zero.
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvss vss 0 0
iiref 0 iref dc {10u*iref_on} pwl(0 0 {ramp} {10u*iref_on})
rref iref 0 1meg

* RF PORT, LO LOW, TRIM CODE 4
rsrc port 0 50
xwire port rf_in bond_wire
rlo_0 lo_0 0 50
rlo_90 lo_90 0 50
rlo_180 lo_180 0 50
rlo_270 lo_270 0 50
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}

* CHAIN
* The blocks of hayrick_front at the top level, so that inner nets are probed in each cell.
* 10 nA into one output lets a latch pick a side.
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xmixer lnta_out lo_0 lo_90 lo_180 lo_270 lo_bias if_ip if_in if_qp if_qn vss mixer
xbaseband if_ip if_in if_qp if_qn first_ip first_in first_qp first_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bq vdd vss complex_biquad
iimbalance 0 out_ip 10n
xloads out_ip out_in out_qp out_qn vss if_loads

.save v(vdd) i(vvdd) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.save v(xbaseband.xtia_i.cmfb) v(xbaseband.xtia_q.cmfb) v(xlnta.pfeed) v(lo_bias) v(lnta_out)
.save v(first_ip) v(first_in) v(first_qp) v(first_qn) v(xstage.i1p) v(xstage.i1n) v(xstage.q1p) v(xstage.q1n)
.save v(xstage.cmfbi1) v(xstage.cmfbi2) v(xstage.cmfbq1) v(xstage.cmfbq2)

.control
op
let level_oi = (v(out_ip) + v(out_in)) / 2
let level_oq = (v(out_qp) + v(out_qn)) / 2
let level_ii = (v(if_ip) + v(if_in)) / 2
let level_iq = (v(if_qp) + v(if_qn)) / 2
let level_di = v(out_ip) - v(out_in)
let level_dq = v(out_qp) - v(out_qn)
let level_mi = v(xbaseband.xtia_i.cmfb)
let level_mq = v(xbaseband.xtia_q.cmfb)
let level_pg = v(xlnta.pfeed)
let level_lb = v(lo_bias)
let level_lo = v(lnta_out)
let level_fi = (v(first_ip) + v(first_in)) / 2
let level_fq = (v(first_qp) + v(first_qn)) / 2
let level_ni = (v(xstage.i1p) + v(xstage.i1n)) / 2
let level_nq = (v(xstage.q1p) + v(xstage.q1n)) / 2
let level_si1 = v(xstage.cmfbi1)
let level_si2 = v(xstage.cmfbi2)
let level_sq1 = v(xstage.cmfbq1)
let level_sq2 = v(xstage.cmfbq2)
let level_idd = i(vvdd)
let level_vdd = v(vdd)

* Every moving level within 20 mV of the operating point, the supply current within 5 %
tran 10n 30u 0 10n
let late = time * (abs((v(out_ip) + v(out_in)) / 2 - op1.level_oi) gt 0.02)
let late = max(late, time * (abs((v(out_qp) + v(out_qn)) / 2 - op1.level_oq) gt 0.02))
let late = max(late, time * (abs((v(if_ip) + v(if_in)) / 2 - op1.level_ii) gt 0.02))
let late = max(late, time * (abs((v(if_qp) + v(if_qn)) / 2 - op1.level_iq) gt 0.02))
let late = max(late, time * (abs(v(out_ip) - v(out_in) - op1.level_di) gt 0.02))
let late = max(late, time * (abs(v(out_qp) - v(out_qn) - op1.level_dq) gt 0.02))
let late = max(late, time * (abs(v(xbaseband.xtia_i.cmfb) - op1.level_mi) gt 0.02))
let late = max(late, time * (abs(v(xbaseband.xtia_q.cmfb) - op1.level_mq) gt 0.02))
let late = max(late, time * (abs(v(xlnta.pfeed) - op1.level_pg) gt 0.02))
let late = max(late, time * (abs(v(lo_bias) - op1.level_lb) gt 0.02))
let late = max(late, time * (abs(v(lnta_out) - op1.level_lo) gt 0.02))
let late = max(late, time * (abs((v(first_ip) + v(first_in)) / 2 - op1.level_fi) gt 0.02))
let late = max(late, time * (abs((v(first_qp) + v(first_qn)) / 2 - op1.level_fq) gt 0.02))
let late = max(late, time * (abs((v(xstage.i1p) + v(xstage.i1n)) / 2 - op1.level_ni) gt 0.02))
let late = max(late, time * (abs((v(xstage.q1p) + v(xstage.q1n)) / 2 - op1.level_nq) gt 0.02))
let late = max(late, time * (abs(v(xstage.cmfbi1) - op1.level_si1) gt 0.02))
let late = max(late, time * (abs(v(xstage.cmfbi2) - op1.level_si2) gt 0.02))
let late = max(late, time * (abs(v(xstage.cmfbq1) - op1.level_sq1) gt 0.02))
let late = max(late, time * (abs(v(xstage.cmfbq2) - op1.level_sq2) gt 0.02))
let late = max(late, time * (abs(i(vvdd) - op1.level_idd) gt 0.05 * abs(op1.level_idd)))
let vdd90 = 0.9 * op1.level_vdd
meas tran rise90 when v(vdd)=$&vdd90 rise=1
let settle_us = (vecmax(late) - rise90) * 1e6
let supply_ua = -op1.level_idd * 1e6
echo "settle_us = $&settle_us"
echo "supply_ua = $&supply_ua"

* Supply current with the reference off, from a transient
alterparam iref_on = 0
reset
tran 10n 10u 0 10n
meas tran idle avg i(vvdd) from=8u to=10u
let idle_ua = -idle * 1e6
echo "idle_ua = $&idle_ua"
.endc
.end
