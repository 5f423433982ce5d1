* hayrick-front noise: LNTA at RF and baseband at IF, each with the mixer equivalent
.include benches/sources.spice

.param seq=1
.param tia_level=0.35
* Trim code, set by the trim search that hayrick.noise runs first
.param b0=0 b1=0 b2=1

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* RF: SOURCE, BOND WIRE, LNTA, ONE SWITCH HELD ON
* The source resistor is the only noise source outside the IP, so the script can refer it to 290 K.
* Behind the switch the TIA input is a noiseless equivalent (its input capacitor, its input
* resistance to its own level), because noise made after the mixer at RF is not converted to IF.
* The noise output is the switch current, read through the ammeter as the signal is.
vemf emf 0 dc 0 ac 1
rsrc emf port 50
xwire port rf_in bond_wire
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xswitch lnta_out switch_out lo_bias vss held_switch high={0.75*vdd}
vmon switch_out tia_ip 0
hsense sense 0 vmon 1
xtia_input tia_ip vss cap_cmim w=51.64u l=51.64u m=1
rtia_input tia_ip tia_level 400 noisy=0
vtia_level tia_level 0 {tia_level}

* IF: BASEBAND AND SECOND-ORDER STAGE FED THROUGH THE MIXER'S IF SOURCE ADMITTANCE
vvdd_if vdd_if 0 {vdd}
* The zero-volt sources are ammeters at the TIA inputs, for the input impedance.
xif bb_ip bb_in bb_qp bb_qn if_fip if_fin if_fqp if_fqn trim0 trim1 trim2 if_bias vdd_if vss baseband
xif_stage if_fip if_fin if_fqp if_fqn if_oip if_oin if_oqp if_oqn trim0 trim1 trim2 if_stage_bias vdd_if vss complex_biquad
vinput_ip if_ip bb_ip 0
vinput_in if_in bb_in 0
vinput_qp if_qp bb_qp 0
vinput_qn if_qn bb_qn 0
iif_bias if_bias 0 30u
iif_stage_bias if_stage_bias 0 10u
iif_ip 0 if_ip dc 0 ac 1 0
iif_in if_in 0 dc 0 ac 1 0
iif_qp 0 if_qp dc 0 ac 1 {90*seq}
iif_qn if_qn 0 dc 0 ac 1 {90*seq}
xif_ring if_ip if_in if_qp if_qn vss mixer_ring
xif_loads if_oip if_oin if_oqp if_oqn vss if_loads
xtrim trim0 trim1 trim2 trim_pins b0={b0} b1={b1} b2={b2} high={vdd}

.control
set wr_singlescale
set wr_vecnames

op
let level = v(if_ip)
set level = $&level
echo "tia_level_v = $level"
alterparam tia_level = $level
reset

* CONTRIBUTORS
* Every noise generator's output density at the wanted channel, at the third harmonic's sideband
* that folds onto it, and at the IF, for hayrick.contributors.
* A one-point noise run makes its spectral plot alone, so it is the current plot.
noise v(sense) vemf lin 1 2.442g 2.442g 1
print all > items_rf_fundamental.txt
noise v(sense) vemf lin 1 7.318g 7.318g 1
print all > items_rf_third.txt
noise v(if_oip, if_oin) iif_ip lin 1 2meg 2meg 1
print all > items_if.txt
destroy all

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
  noise v(sense) vemf lin 13 $start $stop
  destroy $curplot
  let density = inoise_spectrum^2
  wrdata rf_noise.txt density
end
unset appendwrite

* TIA INPUT IMPEDANCE
* One side's impedance under the wanted drive, the differential voltage over the differential current
ac lin 1 2meg 2meg
let zin_ohm = mag((v(bb_ip) - v(bb_in)) / (i(vinput_ip) - i(vinput_in)))
echo "zin_ohm = $&zin_ohm"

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
