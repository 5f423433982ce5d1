* hayrick-front s11: pad, bond wire and LNTA into the mixer equivalent and the baseband
.include benches/sources.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* PORT AND BOND WIRE
vemf emf 0 dc 0 ac 1
rsrc emf port 50
xwire port rf_in bond_wire

* LNTA, MIXER EQUIVALENT, BASEBAND, SECOND-ORDER STAGE
* One switch of the mixer's size, held at the LO's high level, joins the RF node to one TIA input.
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xswitch lnta_out tia_ip lo_bias vss held_switch high={0.75*vdd}
xring tia_ip tia_in tia_qp tia_qn vss mixer_ring
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}
xbaseband tia_ip tia_in tia_qp tia_qn first_ip first_in first_qp first_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bq vdd vss complex_biquad
xloads out_ip out_in out_qp out_qn vss if_loads

.control
ac lin 81 2.40g 2.48g
let gamma = mag(2 * v(port) / v(emf) - 1)
let s11_db = 20 * log10(vecmax(gamma))
echo "s11_db = $&s11_db"

* WIDE SWEEP FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
ac lin 121 2.3g 2.6g
let s11_sweep_db = 20 * log10(mag(2 * v(port) / v(emf) - 1))
wrdata s11_sweep.txt s11_sweep_db
.endc
.end
