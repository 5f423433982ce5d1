* hayrick-front saturation margins: the whole IP at its operating point, LO pins low
.include netlist/hayrick_front.spice
.include benches/sources.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* RF PORT, LO LOW, TRIM CODE 4
rsrc port 0 50
xwire port rf_in bond_wire
rlo_0 lo_0 0 50
rlo_90 lo_90 0 50
rlo_180 lo_180 0 50
rlo_270 lo_270 0 50
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}

* IP
xdut rf_in lo_0 lo_90 lo_180 lo_270 trim0 trim1 trim2 iref out_ip out_in out_qp out_qn vdd vss hayrick_front
xloads out_ip out_in out_qp out_qn vss if_loads
.end
