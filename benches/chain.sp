* hayrick-front chain: whole receiver, -60 dBm tone 20 MHz above a 2.44 GHz LO
.include benches/sources.spice

.param flo=2.44e9 tlo={1/flo} edge=25p
* EMF amplitude of -60 dBm available from 50 ohm
.param emf=632.456u
.param lring=15u

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* RF SOURCE AND BOND WIRE
vemf emf 0 sin(0 {emf} {flo+20meg})
rsrc emf port 50
xwire port rf_in bond_wire

* LO AND TRIM CODE 4
xlo lo_0 lo_90 lo_180 lo_270 lo_phases tlo={tlo} edge={edge} high={vdd}
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}

* CHAIN
* The zero-volt sources are the bench's ammeters at the TIA inputs.
xbias iref ibias_lnta ibias_bb lo_bias vdd vss bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xmixer lnta_out lo_0 lo_90 lo_180 lo_270 lo_bias if_ip if_in if_qp if_qn vss mixer
vmon_ip if_ip tia_ip 0
vmon_in if_in tia_in 0
vmon_qp if_qp tia_qp 0
vmon_qn if_qn tia_qn 0
xbaseband tia_ip tia_in tia_qp tia_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xloads out_ip out_in out_qp out_qn vss if_loads

* RF NODE ADMITTANCE
* An AC current into the mixer's RF node with the switches off at the operating point gives C_rf,
* which includes the LNTA output and the coupling capacitor.
icrf 0 xmixer.rfnode dc 0 ac 1

* Z_T ON A SECOND BASEBAND, FED THROUGH THE MIXER'S IF SOURCE ADMITTANCE
* Its own supply keeps it out of the chain's supply power.
vvdd_zt vdd_zt 0 {vdd}
xzt zt_ip zt_in zt_qp zt_qn zt_oip zt_oin zt_oqp zt_oqn trim0 trim1 trim2 zt_bias vdd_zt vss baseband
izt_bias zt_bias 0 30u
izt_ip 0 zt_ip dc 0 ac 1 0
izt_in zt_in 0 dc 0 ac 1 0
izt_qp 0 zt_qp dc 0 ac 1 90
izt_qn zt_qn 0 dc 0 ac 1 90
xring zt_ip zt_in zt_qp zt_qn vss mixer_ring length={lring}
xzt_loads zt_oip zt_oin zt_oqp zt_oqn vss if_loads

* SHEET RESISTANCE OF RPPD AT THIS CORNER
xsheet sheet 0 vss rppd w=1u l=20u b=0 m=1
isheet 0 sheet 10u

.save i(vmon_ip) i(vmon_in) i(vmon_qp) i(vmon_qn) i(vvdd) v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn)
.save v(xmixer.g0) v(xmixer.g90) v(xmixer.g180) v(xmixer.g270) v(xmixer.rfnode)
.save v(zt_oip) v(zt_oin) v(sheet)

.control
* C_rf sets the ring's length
op
let sheet_ohm = (v(sheet) / 10u - 70) / 20
set sheet_ohm = $&sheet_ohm
ac lin 1 2.44g 2.44g
let crf = imag(1 / v(xmixer.rfnode)) / (2 * pi * 2.44e9)
let ring_ohm = 1 / (2.44e9 * crf)
let ring_length = (ring_ohm - 70) / $sheet_ohm * 1e-6
let crf_ff = crf * 1e15
echo "crf_ff = $&crf_ff"
alterparam lring = $&ring_length
reset

* Z_T at 2 MHz, wanted sequence
ac lin 1 2meg 2meg
let zt = mag(v(zt_oip) - v(zt_oin))
let zt_kohm = zt / 1000
echo "zt_kohm = $&zt_kohm"
set zt_kohm = $&zt_kohm

* Whole chain from the operating point
tran 5p 160n
let id_i = (i(vmon_ip) - i(vmon_in)) / 2
let id_q = (i(vmon_qp) - i(vmon_qn)) / 2
let cos_i = id_i * cos(2 * pi * 20e6 * time)
let sin_i = id_i * sin(2 * pi * 20e6 * time)
let cos_q = id_q * cos(2 * pi * 20e6 * time)
let sin_q = id_q * sin(2 * pi * 20e6 * time)
meas tran ci integ cos_i from=60n to=160n
meas tran si integ sin_i from=60n to=160n
meas tran cq integ cos_q from=60n to=160n
meas tran sq integ sin_q from=60n to=160n
let supply = -v(vdd) * i(vvdd)
meas tran supply_w avg supply from=60n to=160n
let conversion_ms = 2 * sqrt(ci^2 + si^2) / 100n / 632.456u * 1000
let gain_db = 20 * log10(conversion_ms * $zt_kohm)
let turn = 180 / pi * (ph(cq - j(sq)) - ph(ci - j(si)))
let iq_phase_deg = turn - 360 * floor((turn + 180) / 360)
let supply_mw = supply_w * 1000
let vgs_0 = max(vecmax(v(xmixer.g0) - v(if_ip)), vecmax(v(xmixer.g0) - v(xmixer.rfnode)))
let vgs_90 = max(vecmax(v(xmixer.g90) - v(if_qp)), vecmax(v(xmixer.g90) - v(xmixer.rfnode)))
let vgs_180 = max(vecmax(v(xmixer.g180) - v(if_in)), vecmax(v(xmixer.g180) - v(xmixer.rfnode)))
let vgs_270 = max(vecmax(v(xmixer.g270) - v(if_qn)), vecmax(v(xmixer.g270) - v(xmixer.rfnode)))
let peak_vgs_v = max(max(vgs_0, vgs_90), max(vgs_180, vgs_270))
echo "conversion_ms = $&conversion_ms"
echo "gain_db = $&gain_db"
echo "iq_phase_deg = $&iq_phase_deg"
echo "supply_mw = $&supply_mw"
echo "peak_vgs_v = $&peak_vgs_v"
.endc
.end
