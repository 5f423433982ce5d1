* hayrick-front budget: RF current through the LNTA at 2.442 GHz, per volt of source EMF
.include benches/sources.spice
* The LNTA with an ammeter at every terminal on its RF nodes, which hayrick.budget writes into the run folder
.include lnta_budget.spice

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
* The s11 bench's circuit, with the noise bench's ammeter vmon between the held-on switch and the TIA input.
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta_budget
xswitch lnta_out switch_out lo_bias vss held_switch high={0.75*vdd}
vmon switch_out tia_ip 0
xring tia_ip tia_in tia_qp tia_qn vss mixer_ring
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}
xbaseband tia_ip tia_in tia_qp tia_qn first_ip first_in first_qp first_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bq vdd vss complex_biquad
xloads out_ip out_in out_qp out_qn vss if_loads

.control
ac lin 1 2.442g 2.442g
.endc
.end
