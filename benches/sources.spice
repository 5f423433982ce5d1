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
* The switched RF-node capacitance acts as 1/(f_LO C_rf) between adjacent TIA inputs. rppd keeps
* its thermal noise in .noise.
.subckt mixer_ring ip in qp qn vss length=15u
xring1 ip qp vss rppd w=1u l={length} b=0 m=1
xring2 qp in vss rppd w=1u l={length} b=0 m=1
xring3 in qn vss rppd w=1u l={length} b=0 m=1
xring4 qn ip vss rppd w=1u l={length} b=0 m=1
.ends mixer_ring

* RF NODE PROBE
* The LNTA, mixer and baseband with the LO pins low, for an AC admittance run at the mixer's RF
* node. Its C_rf then takes in the LNTA output, the coupling capacitor and the wire loads.
.subckt rf_node_probe lo_bias vdd vss
rsource port 0 50
xwire port rf_in bond_wire
xlnta rf_in lnta_out lnta_bias vdd vss lnta
ilnta_bias lnta_bias 0 10u
xmixer lnta_out lo lo lo lo lo_bias if_ip if_in if_qp if_qn vss mixer
rlo lo 0 50
xbaseband if_ip if_in if_qp if_qn out_ip out_in out_qp out_qn vss vss vdd bb_bias vdd vss baseband
ibb_bias bb_bias 0 30u
.ends rf_node_probe

* IF LOADS
* 0.2 pF on each output, the input of the next complex stage.
.subckt if_loads ip in qp qn vss
xload_ip ip vss cap_cmim w=11.55u l=11.55u m=1
xload_in in vss cap_cmim w=11.55u l=11.55u m=1
xload_qp qp vss cap_cmim w=11.55u l=11.55u m=1
xload_qn qn vss cap_cmim w=11.55u l=11.55u m=1
.ends if_loads
