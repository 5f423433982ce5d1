* hayrick-front chain: whole receiver, -60 dBm tone 20 MHz above a 2.44 GHz LO
.include benches/sources.spice

.param flo=2.44e9 tlo={1/flo} edge=25p
* KLU solves this transient in about two thirds of the time of the default sparse solver, with
* conversion within 0.5 % and phase within 0.2 degree of it (README). It is used here alone,
* because it breaks .noise.
.options klu
* EMF amplitude of -60 dBm available from 50 ohm
.param emf=632.456u
* Trim code, set by the trim search that hayrick.chain runs first on the trim bench's baseband
.param b0=0 b1=0 b2=1

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* RF SOURCE AND BOND WIRE
vemf emf 0 sin(0 {emf} {flo+20meg})
rsrc emf port 50
xwire port rf_in bond_wire

* LO AND TRIM
xlo lo_0 lo_90 lo_180 lo_270 lo_phases tlo={tlo} edge={edge} high={vdd}
xtrim trim0 trim1 trim2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}

* CHAIN
* The zero-volt sources are the bench's ammeters at the TIA inputs.
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xmixer lnta_out lo_0 lo_90 lo_180 lo_270 lo_bias if_ip if_in if_qp if_qn vss mixer
vmon_ip if_ip tia_ip 0
vmon_in if_in tia_in 0
vmon_qp if_qp tia_qp 0
vmon_qn if_qn tia_qn 0
xbaseband tia_ip tia_in tia_qp tia_qn first_ip first_in first_qp first_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bq vdd vss complex_biquad
xloads out_ip out_in out_qp out_qn vss if_loads

.save i(vmon_ip) i(vmon_in) i(vmon_qp) i(vmon_qn) i(vvdd) v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.save v(xmixer.g0) v(xmixer.g90) v(xmixer.g180) v(xmixer.g270) v(xmixer.rfnode)
.save v(first_ip) v(first_in)

.control
* Whole chain from the operating point, read over one IF period from 60 ns
tran 5p 110n
let id_i = (i(vmon_ip) - i(vmon_in)) / 2
let id_q = (i(vmon_qp) - i(vmon_qn)) / 2
let cos_i = id_i * cos(2 * pi * 20e6 * time)
let sin_i = id_i * sin(2 * pi * 20e6 * time)
let cos_q = id_q * cos(2 * pi * 20e6 * time)
let sin_q = id_q * sin(2 * pi * 20e6 * time)
meas tran ci integ cos_i from=60n to=110n
meas tran si integ sin_i from=60n to=110n
meas tran cq integ cos_q from=60n to=110n
meas tran sq integ sin_q from=60n to=110n
let supply = -v(vdd) * i(vvdd)
meas tran supply_w avg supply from=60n to=110n
let conversion_ms = 2 * sqrt(ci^2 + si^2) / 50n / 632.456u * 1000
let turn = 180 / pi * (ph(cq - j(sq)) - ph(ci - j(si)))
let iq_phase_deg = turn - 360 * floor((turn + 180) / 360)
let supply_mw = supply_w * 1000
let vgs_0 = max(vecmax(v(xmixer.g0) - v(if_ip)), vecmax(v(xmixer.g0) - v(xmixer.rfnode)))
let vgs_90 = max(vecmax(v(xmixer.g90) - v(if_qp)), vecmax(v(xmixer.g90) - v(xmixer.rfnode)))
let vgs_180 = max(vecmax(v(xmixer.g180) - v(if_in)), vecmax(v(xmixer.g180) - v(xmixer.rfnode)))
let vgs_270 = max(vecmax(v(xmixer.g270) - v(if_qn)), vecmax(v(xmixer.g270) - v(xmixer.rfnode)))
let peak_vgs_v = max(max(vgs_0, vgs_90), max(vgs_180, vgs_270))
echo "conversion_ms = $&conversion_ms"
echo "iq_phase_deg = $&iq_phase_deg"
echo "supply_mw = $&supply_mw"
echo "peak_vgs_v = $&peak_vgs_v"
.endc
.end
