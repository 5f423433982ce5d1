# Design failures

Each note gives what failed, its cause and the fix. Open items also stand in `signoff/pending`
where they miss a row of the specification.

## LNTA

- **Level loop could not correct the output.** The mid-supply reference and the OTA reference came
  from one string, and the 15 kohm DC load dragged both along with `out` (0.30 V at ss_cold). A
  separate, unloaded string now feeds the OTA reference.
- **DC offsets at the PMOS CG gate.** A resistive OTA load, the cascode bias current and the off
  pull all put current into the low-gm OTA output and moved `out` by up to 0.2 V. The OTA now has a
  symmetric current output, the PMOS cascode bias comes from its own replica, and the off pull goes
  to the replica gate.
- **Level loop phase margin.** The decoupled mid-supply reference added a pole-zero pair near
  crossover (49 degrees, 23 % overshoot). A 20 kohm lead resistor in series with the 20 pF gate
  capacitor, with 2 pF directly on the gate as RF ground, gives 94 degrees or more.
- **Noise factor above its budget (open).** F of the LNTA with bond wire and bias resistors is 4.0
  at tt and 5.1 at ss_hot against the plan's 2.9 and 3.5. The transistors contribute most of it.
  Halving the cascodes (4.21 to 4.06), moving the PMOS cascode body to vdd (4.24), halving the CG
  widths (4.06) and a longer CG channel (4.51) did not close it. Active gm-boosting of the CG gates
  is the remaining lever.
- **Saturation margin at ss_cold (open).** Two 0.15 V bias drops and four stacked devices, each
  needing its saturation voltage plus 0.1 V, do not fit in 1.08 V. The stack keeps 0.036 V at
  ss_cold and loses saturation of the NMOS cascode at ss_hot by 3 mV. Smaller bias drops would
  restore the margin at about 0.3 more in F.
- **Output capacitance.** The LNTA output carries about 90 fF, nearly the whole of the mixer's
  0.1 pF switched-capacitance budget (see C_rf below).

## Mixer and bias

- **lo_bias kicked at the start of the chain run.** With every LO pin low at the operating point
  the LO common mode stepped by vdd/4 through the four gate capacitors into the high-impedance
  lo_bias output, which took 0.6 us to recover. The bench LO now starts with lo_0 high, so the pins
  sum to vdd from the first instant.
- **Replica gate headroom at ss_cold.** The replica switch gate reached 0.92 V and left its PMOS
  feed 0.03 V. A wide, low-density replica switch and a weak-inversion PMOS mirror give 0.107 V.
- **Switch on-resistance.** 16 um switches reached 173 ohm at ss_hot. 20 um switches with 1 pF gate
  capacitors reach 129 ohm.
- **lo_bias offset.** The sink mirror's drain-voltage mismatch and the enable device's drop put
  lo_bias 37 mV low at ff. A wider enable device and a trimmed subtraction resistor hold it within
  12 mV.
- **Bias termination diodes.** The first common termination, a 2 um / 4 um PMOS diode, needs 1.04 V
  of VSG at 10 uA, so the bias mirrors had no headroom at 1.08 V. Every block now terminates its
  bias input in a 16 um / 2 um diode (0.57 V at ss_cold).
- **C_rf above its budget (open).** The switched capacitance measured at the RF node is about
  0.157 pF at tt, of which the LNTA output is about 90 fF and the mixer about 70 fF. The benches
  size the mixer equivalent from the measured value, so the noise estimate carries the excess.

## Baseband

- **TIA input level.** With the boost device at 40 um the TIA input sat at 0.464 V at ss_cold, above
  the 0.45 V window, and left M1 no margin. The boost device is now 100 um / 1 um at 200 uA, and the
  bias cell's replica follows it at 5 um.
- **CM loop peaking.** With the proportional CM feedback the I/Q common-mode loop gain peaked at
  -2.6 dB near 3 MHz, because of the pole at the large M5 gate. M5 is now 4 um / 2 um.
- **Trim reach at ff_cold.** Moving the M_IM drop from its own source resistor to Rx put the
  ff_cold centre at 2.74 MHz at code 7. The drop stays on the per-device resistor and M_IM is wider.
- **Boost gain below plan (open).** The boost NMOS has gm/gds of about 26 at L = 1 um, so A is about
  25 rather than 45 and Z_in is 274 to 607 ohm rather than 300 ohm. A cascoded boost device would
  restore it.
- **Load degeneration below plan (open).** The 0.08 V drop limit with gm/Id of 25 to 33 allows
  g R_s of about 0.7, not 2. Load PMOS devices are 1 um long, because 5 um buys no VSG at 2 uA and
  its gate area would exceed the node's capacitance budget. The untrimmed spread, 1.56 to
  2.62 MHz, stays inside the trim's reach.

## Benches

- **Noise spectra read from the wrong plot.** ngspice numbers its plots by analysis, and after a
  reset the names shift, so a fixed plot name picked the wrong sweep. The deck now destroys the
  integrated plot after each sweep, which makes the spectral plot current. ngspice also gives
  spectra in V/sqrt(Hz), which the deck squares before writing.
- **Noise made after the mixer at RF was counted.** The first noise run loaded the held-on switch
  with the real baseband, whose devices and ring resistors add noise at RF that is never converted
  to IF (11.4 dB at tt). The RF run now ends in a noiseless equivalent of the TIA input.
- **Bond wire with no DC path.** The shared bond-wire subcircuit first named its frequency parameter
  `hertz`, which ngspice reserves for the analysis frequency, so the loss resistor was zero at DC
  and no operating point converged. The parameter is now `lo_hz`.
