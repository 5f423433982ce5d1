* hayrick-front model parameters at RF: LNTA into one held-on mixer switch, gain around the LO and compression
.include benches/sources.spice

.param tia_level=0.35
.param emf=0
.param ftone=2.54e9

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
iiref 0 iref 10u
rref iref 0 1meg

* RF: SOURCE, BOND WIRE, LNTA, ONE SWITCH HELD ON
* Behind the switch the TIA input is its input capacitor and input resistance to its own level, as
* in the noise bench; hayrick.model sets that level from the noise run.
vemf emf 0 dc 0 ac 1 sin(0 {emf} {ftone})
rsrc emf port 50
xwire port rf_in bond_wire
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xswitch lnta_out switch_out lo_bias vss held_switch high={0.75*vdd}
vmon switch_out tia_ip 0
xtia_input tia_ip vss cap_cmim w=51.64u l=51.64u m=1
rtia_input tia_ip tia_level 400
vtia_level tia_level 0 {tia_level}
rbb_spare vdd ibias_bb 50k

.control
set wr_singlescale
set wr_vecnames

* GAIN AROUND THE LO
* Switch current per volt of EMF at the wanted channel and at offsets of 100 and 198 MHz each side.
shell rm -f model_rf_gain.txt
set appendwrite
foreach offset -198e6 -100e6 2e6 100e6 198e6
  let point = 2.44e9 + $offset
  set at = $&point
  ac lin 1 $at $at
  let gain = mag(i(vmon))
  wrdata model_rf_gain.txt gain
  destroy all
end
unset appendwrite

* COMPRESSION
* One tone 100 MHz above the LO at three EMF amplitudes, the switch current's fundamental over
* twenty periods after 4 ns.
shell rm -f model_rf_compression.txt
foreach amplitude 0.02 0.06 0.1
  alterparam emf = $amplitude
  reset
  tran 5p 11.88n 0 5p
  let window = 20 / 2.54e9
  let c = i(vmon) * cos(2 * pi * 2.54e9 * time)
  let s = i(vmon) * sin(2 * pi * 2.54e9 * time)
  meas tran ci integ c from=4n to=11.874n
  meas tran si integ s from=4n to=11.874n
  let fundamental = 2 * sqrt(ci^2 + si^2) / window
  echo "compression $amplitude $&fundamental" >> model_rf_compression.txt
  destroy all
end
.endc
.end
