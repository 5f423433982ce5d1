* hayrick-front trim: the baseband alone with quadrature currents, template of the trim-code search
.include benches/sources.spice
.param b0=0 b1=0 b2=1 seq=1
.param lring=15u

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BASEBAND
xdut in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn t0 t1 t2 ibias vdd vss baseband
iib ibias 0 30u
xtrim t0 t1 t2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}
xloads out_ip out_in out_qp out_qn vss if_loads

* IF SOURCE
* Quadrature currents; seq=1 puts Q 90 degrees ahead of I (wanted channel), seq=-1 is the image.
iip 0 in_ip dc 0 ac 1 0
iin 0 in_in dc 0 ac 1 180
iqp 0 in_qp dc 0 ac 1 {90*seq}
iqn 0 in_qn dc 0 ac 1 {90*seq+180}
xring in_ip in_in in_qp in_qn vss mixer_ring length={lring}

* C_RF FROM THE REAL MIXER
* The ring takes the switched capacitance of the chain's own LNTA, mixer and wire loads.
iiref 0 iref 10u
rref iref 0 1meg
xbias iref ibias_lnta ibias_bb lo_bias vdd vss bias
rlnta_spare vdd ibias_lnta 50k
rbb_spare vdd ibias_bb 50k
xprobe lo_bias vdd vss rf_node_probe
icrf 0 xprobe.xmixer.rfnode dc 0 ac 1
xsheet sheet 0 vss rppd w=1u l=20u b=0 m=1
isheet 0 sheet 10u

.control
op
let sheet_ohm = (v(sheet) / 10u - 70) / 20
set sheet_ohm = $&sheet_ohm
ac lin 1 2.44g 2.44g
let crf = imag(1 / v(xprobe.xmixer.rfnode)) / (2 * pi * 2.44e9)
let ring_length = (1 / (2.44e9 * crf) - 70) / $sheet_ohm * 1e-6
alterparam lring = $&ring_length
.endc
