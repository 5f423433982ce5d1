* hayrick-front noise: LNTA at RF and baseband at IF, each with the mixer equivalent
.include benches/sources.spice

.param lring=15u
.param seq=1
.param tia_level=0.35

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* RF: SOURCE, BOND WIRE, LNTA, ONE SWITCH HELD ON
* The source resistor is the only noise source outside the IP, so the script can refer it to 290 K.
* Behind the switch the TIA input is a noiseless equivalent (its input capacitor, its input
* resistance to its own level), because noise made after the mixer at RF is not converted to IF.
vemf emf 0 dc 0 ac 1
rsrc emf port 50
xwire port rf_in bond_wire
xbias iref ibias_lnta ibias_bb lo_bias vdd vss bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xcouple lnta_out rfnode cap_cmim w=36.5u l=36.5u m=1
egate gate_on lift lo_bias 0 1
vlift lift 0 {0.75*vdd}
xswitch rfnode gate_on switch_out vss sg13_lv_nmos w=20u l=0.13u ng=8 m=1
vmon switch_out tia_ip 0
xtia_input tia_ip vss cap_cmim w=51.64u l=51.64u m=1
rtia_input tia_ip tia_level 400 noisy=0
vtia_level tia_level 0 {tia_level}

* IF: BASEBAND FED THROUGH THE MIXER'S IF SOURCE ADMITTANCE
vvdd_if vdd_if 0 {vdd}
xif if_ip if_in if_qp if_qn if_oip if_oin if_oqp if_oqn trim0 trim1 trim2 if_bias vdd_if vss baseband
iif_bias if_bias 0 30u
iif_ip 0 if_ip dc 0 ac 1 0
iif_in if_in 0 dc 0 ac 1 0
iif_qp 0 if_qp dc 0 ac 1 {90*seq}
iif_qn if_qn 0 dc 0 ac 1 {90*seq}
xif_ring if_ip if_in if_qp if_qn vss mixer_ring length={lring}
xif_loads if_oip if_oin if_oqp if_oqn vss if_loads
xtrim trim0 trim1 trim2 trim_pins b0=0 b1=0 b2=1 high={vdd}

* C_RF FROM THE REAL MIXER
xprobe probe_lo_bias vdd vss rf_node_probe
eprobe_lo_bias probe_lo_bias 0 lo_bias 0 1
icrf 0 xprobe.xmixer.rfnode dc 0 ac 1

* SHEET RESISTANCE OF RPPD AT THIS CORNER
xsheet sheet 0 vss rppd w=1u l=20u b=0 m=1
isheet 0 sheet 10u

.control
set wr_singlescale
set wr_vecnames

op
let sheet_ohm = (v(sheet) / 10u - 70) / 20
set sheet_ohm = $&sheet_ohm
let level = v(if_ip)
set level = $&level
ac lin 1 2.44g 2.44g
let crf = imag(1 / v(xprobe.xmixer.rfnode)) / (2 * pi * 2.44e9)
let ring_length = (1 / (2.44e9 * crf) - 70) / $sheet_ohm * 1e-6
let crf_ff = crf * 1e15
echo "crf_ff = $&crf_ff"
alterparam lring = $&ring_length
alterparam tia_level = $level
reset

* RF around the LO and its odd harmonics, noise referred to the source EMF in V^2/Hz.
* Each noise sweep makes a spectral plot and then an integrated one; destroying the latter makes
* the spectra current.
shell rm -f rf_ac.txt rf_noise.txt
set appendwrite
foreach centre 2.44e9 7.32e9 12.2e9 17.08e9
  let edge = $centre - 3e6
  set start = $&edge
  let edge = $centre + 3e6
  set stop = $&edge
  ac lin 13 $start $stop
  let gain = mag(i(vmon))^2
  wrdata rf_ac.txt gain
  noise v(tia_ip) vemf lin 13 $start $stop
  destroy $curplot
  let density = inoise_spectrum^2
  wrdata rf_noise.txt density
end
unset appendwrite

* IF, wanted then image sequence
ac lin 21 1.5meg 2.5meg
let wanted = mag(v(if_oip) - v(if_oin))^2
wrdata if_ac_wanted.txt wanted
noise v(if_oip, if_oin) iif_ip lin 21 1.5meg 2.5meg
destroy $curplot
let density = onoise_spectrum^2
wrdata if_noise.txt density
alterparam seq = -1
reset
ac lin 21 1.5meg 2.5meg
let image = mag(v(if_oip) - v(if_oin))^2
wrdata if_ac_image.txt image
.endc
.end
