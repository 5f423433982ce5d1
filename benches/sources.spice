* BOND WIRE
* A lumped inductor with Q = 10 at the LO frequency; the kit has no inductor model.
.subckt bond_wire port pad inductance=2.7n lo_hz=2.44e9
lwire port wire {inductance}
rwire wire pad {6.2831853*lo_hz*inductance/10}
.ends bond_wire

* LO PHASES
* Pulses from 0 to high, 25 % wide at half swing, through 50 ohm. The falling edge of one phase
* and the rising edge of the next share an instant. lo_0 starts high, so the four pins already sum
* to vdd at the operating point and the gate coupling does not kick lo_bias at the start.
.subckt lo_phases lo_0 lo_90 lo_180 lo_270 tlo=409.836p edge=25p high=1.2
vlo_0 drive_0 0 pulse({high} 0 {tlo/8-edge/2} {edge} {edge} {3*tlo/4-edge} {tlo})
vlo_90 drive_90 0 pulse(0 {high} {tlo/8-edge/2} {edge} {edge} {tlo/4-edge} {tlo})
vlo_180 drive_180 0 pulse(0 {high} {3*tlo/8-edge/2} {edge} {edge} {tlo/4-edge} {tlo})
vlo_270 drive_270 0 pulse(0 {high} {5*tlo/8-edge/2} {edge} {edge} {tlo/4-edge} {tlo})
rlo_0 drive_0 lo_0 50
rlo_90 drive_90 lo_90 50
rlo_180 drive_180 lo_180 50
rlo_270 drive_270 lo_270 50
.ends lo_phases

* TRIM PINS
* Each bit driven to 0 or high through 1 kohm.
.subckt trim_pins trim0 trim1 trim2 b0=0 b1=0 b2=1 high=1.2
vtrim0 drive0 0 {b0*high}
vtrim1 drive1 0 {b1*high}
vtrim2 drive2 0 {b2*high}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
.ends trim_pins

* MIXER IF SOURCE ADMITTANCE
* Each LO cycle the switched RF-node capacitance C_rf carries charge one way round the four TIA
* inputs, so node k receives f_LO C_rf (v_k-1 - v_k). The lossy part of that is a ring of
* 2/(f_LO C_rf) between adjacent inputs, whose noise equals the sampled kT/C noise. The rest is a
* sequence-dependent susceptance of about 1 % of the ring's admittance at tt, which is left out.
* rppd keeps the ring's thermal noise in .noise. hayrick.ring sets lring from the C_rf that
* benches/rf_node.sp measures; the zero length left here makes a bench run without it fail.
.param lring=0
.subckt mixer_ring ip in qp qn vss length={lring}
xring1 ip qp vss rppd w=1u l={length} b=0 m=1
xring2 qp in vss rppd w=1u l={length} b=0 m=1
xring3 in qn vss rppd w=1u l={length} b=0 m=1
xring4 qn ip vss rppd w=1u l={length} b=0 m=1
.ends mixer_ring

* HELD-ON SWITCH
* The mixer at RF with one switch held at its on level, for .noise and AC. Its gate is fed like
* the mixer's: from lo_bias, lifted by the LO's high level, through the gate resistor, and held by
* the LO driver's 50 ohm through the gate capacitor. Sizes follow xschem/mixer.sch.
.subckt held_switch rf if lo_bias vss high=0.9
xcouple rf rfnode cap_cmim w=28.3u l=28.3u m=1
vlift lifted lo_bias {high}
xgate_resistor lifted gate vss rppd w=0.5u l=12.7u b=0 m=1
xgate_capacitor gate drive cap_cmim w=25.8u l=25.8u m=1
rdrive drive vss 50
xswitch rfnode gate if vss sg13_lv_nmos w=9.5u l=0.13u ng=5 m=1
.ends held_switch

* RF NODE PROBE
* The LNTA, mixer, baseband and second-order stage with the LO pins low and their own supply and bias, for an AC
* admittance run at the mixer's RF node (benches/rf_node.sp). C_rf then takes in the LNTA output,
* the coupling capacitor and the wire loads. The rppd bar gives the sheet resistance at the corner.
.subckt rf_node_probe vss
vsupply vdd vss {vdd}
ireference vss iref 10u
rreference iref vss 1meg
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
rsource port vss 50
xwire port rf_in bond_wire
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xmixer lnta_out lo lo lo lo lo_bias if_ip if_in if_qp if_qn vss mixer
rlo lo vss 50
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}
xbaseband if_ip if_in if_qp if_qn first_ip first_in first_qp first_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bq vdd vss complex_biquad
xloads out_ip out_in out_qp out_qn vss if_loads
xsheet sheet vss vss rppd w=1u l=20u b=0 m=1
isheet vss sheet 10u
.ends rf_node_probe

* IF LOADS
* 0.2 pF on each output, the input of the next complex stage.
.subckt if_loads ip in qp qn vss
xload_ip ip vss cap_cmim w=11.55u l=11.55u m=1
xload_in in vss cap_cmim w=11.55u l=11.55u m=1
xload_qp qp vss cap_cmim w=11.55u l=11.55u m=1
xload_qn qn vss cap_cmim w=11.55u l=11.55u m=1
.ends if_loads
