* hayrick-front C_rf probe: the mixer's RF node with its LNTA, coupling capacitor and wire loads
.include benches/sources.spice

xrf_probe 0 rf_node_probe
icrf 0 xrf_probe.xmixer.rfnode dc 0 ac 1

* RING FROM THE MEASURED C_RF
* The rppd bar is 1 um wide, with 35 ohm at each end.
.control
op
let sheet_ohm = (v(xrf_probe.sheet) / 10u - 70) / 20
set sheet_ohm = $&sheet_ohm
ac lin 1 2.44g 2.44g
let crf = imag(1 / v(xrf_probe.xmixer.rfnode)) / (2 * pi * 2.44e9)
let ring_length_um = (2 / (2.44e9 * crf) - 70) / $sheet_ohm
let crf_ff = crf * 1e15
echo "crf_ff = $&crf_ff"
echo "ring_length_um = $&ring_length_um"
.endc
.end
