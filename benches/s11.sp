* hayrick-front s11: pad, bond wire and LNTA into the mixer equivalent and the baseband
.include benches/sources.spice

.param lring=15u

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* PORT AND BOND WIRE
vemf emf 0 dc 0 ac 1
rsrc emf port 50
xwire port rf_in bond_wire

* LNTA, MIXER EQUIVALENT, BASEBAND
* One switch of the mixer's size, held at the LO's high level, joins the RF node to one TIA input.
xbias iref ibias_lnta ibias_bb lo_bias vdd vss bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xcouple lnta_out rfnode cap_cmim w=36.5u l=36.5u m=1
egate gate_on lift lo_bias 0 1
vlift lift 0 {0.75*vdd}
xswitch rfnode gate_on tia_ip vss sg13_lv_nmos w=20u l=0.13u ng=8 m=1
xring tia_ip tia_in tia_qp tia_qn vss mixer_ring length={lring}
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}
xbaseband tia_ip tia_in tia_qp tia_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xloads out_ip out_in out_qp out_qn vss if_loads

* C_RF FROM THE REAL MIXER
xprobe probe_lo_bias vdd vss rf_node_probe
eprobe_lo_bias probe_lo_bias 0 lo_bias 0 1
icrf 0 xprobe.xmixer.rfnode dc 0 ac 1

* SHEET RESISTANCE OF RPPD AT THIS CORNER
xsheet sheet 0 vss rppd w=1u l=20u b=0 m=1
isheet 0 sheet 10u

.control
op
let sheet_ohm = (v(sheet) / 10u - 70) / 20
set sheet_ohm = $&sheet_ohm
ac lin 1 2.44g 2.44g
let crf = imag(1 / v(xprobe.xmixer.rfnode)) / (2 * pi * 2.44e9)
let ring_length = (1 / (2.44e9 * crf) - 70) / $sheet_ohm * 1e-6
let crf_ff = crf * 1e15
echo "crf_ff = $&crf_ff"
alterparam lring = $&ring_length
reset

ac lin 81 2.40g 2.48g
let gamma = mag(2 * v(port) / v(emf) - 1)
let s11_db = 20 * log10(vecmax(gamma))
echo "s11_db = $&s11_db"
.endc
.end
