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
- **Noise figure at ss_hot (open, three attempts).** With the methods fixed the first cut read
  10.48 dB at ss_hot. Cutting C_rf (attempt 1), MP1's drain capacitance at the cascode source
  (attempt 2) and the baseband's noise currents brought it to 9.60 dB, and active gm-boosting of
  the CG gates (attempt 3) lost to its own inverter noise. The complementary CG stage still gives
  4.25 of F at ss_hot, and the row stays unmet there with the analysis in doc/noise.md.
- **Saturation margin of the stack (open).** The stack is RP, MP1, MP2, MN2, MN1 and RN in series.
  At ss_hot the two bias drops take 0.29 V and the four saturation voltages 0.77 V, so 0.1 V on
  each device needs 1.46 V against 1.08 V. Even at the weak-inversion floor of vdss (about
  0.14 V at 85 C) the four devices need 0.96 V, which leaves 0.12 V for RN and RP together. The
  cascode-bias devices share the same headroom (MN1 with MB5 under ncas, MP1 with MB7 over pcas,
  and pcas sits at 0.08 to 0.12 V at the slow corners). Smaller drops would let RN and RP take more
  of the input current and add their noise, so the stack is sized to share the shortfall, and the
  worst device keeps -0.055 V at ss_hot (signoff/pending has each figure).
- **Cascode at minimum length.** MN2 at 0.13 um saves switched capacitance and saturation voltage
  but needs about 0.05 V more gate drive, which comes out of MN1 and MB5. It was kept for C_rf.
- **Wider bias diode lost its own margin.** Widening MB2 to lower MB7's saturation voltage dropped
  MB2 to 0.089 V at ff_hot, because a diode's margin is VGS less vdss. MB2 is 6 um and MB7 3.75 um.
- **Output capacitance.** The LNTA output carried about 90 fF, nearly the whole of the mixer's
  0.1 pF switched-capacitance budget (see C_rf below).
- **Cascode noise set by the CG drains (open).** The source node of MP2 carries 147 fF, about
  90 fF of it from MP1's drain, and that of MN2 100 fF, about 65 fF from MN1. Junctions are a
  fifth of it. A narrower MP1 gained 0.3 in F; a narrower MN1 gained nothing, because the CG's
  own noise rises as its gm falls. Beyond that, RN and RP (a quarter of the input conductance)
  and the headroom set the CG noise.
- **Active gm-boosting did not pay (not adopted).** A current-reuse inverter driving both CG
  gates cut the CG, cascode and resistor shares as planned, but its own noise, weighted by the
  source admittance at rf_in, took their place. It lagged 70 degrees at 2.44 GHz, so the match
  capacitor had to grow to hold S11, which raised that noise again (doc/noise.md, attempt 3).
- **rppd capacitance on RF-driven gates.** The rppd model puts half its area capacitance at each
  end, so the long gate-bias resistors put about 20 fF and 12 fF on the CG gates. A scheme that
  drives those gates must isolate the bias feeds with a short series resistor.

## Mixer and bias

- **lo_bias kicked at the start of the chain run.** With every LO pin low at the operating point
  the LO common mode stepped by vdd/4 through the four gate capacitors into the high-impedance
  lo_bias output, which took 0.6 us to recover. The bench LO now starts with lo_0 high, so the pins
  sum to vdd from the first instant.
- **Replica gate headroom at ss_cold.** The replica switch gate reached 0.92 V and left its PMOS
  feed 0.03 V. A wide, low-density replica switch and a weak-inversion PMOS mirror give 0.107 V.
- **Switch on-resistance.** 16 um switches reached 173 ohm at ss_hot. 20 um switches with 1 pF gate
  capacitors reached 129 ohm. Once the TIA input level rose with the baseband's new sizes, 18 um
  read 140 ohm and 16 um 161 ohm, so the switches are 17 um (150 ohm at ss_hot, 81 ohm at
  ss_cold).
- **lo_bias generator below the margin (open).** M10 enables the supply-tracking branch and works
  in triode by design: saturated, its own gate drive would set the branch current in place of R1
  and lo_bias would lose its vdd/4 tracking. M12 sinks from lo_bias, which sits at 0.11 V at
  ff_hot by its definition (channel level plus a replica VGS less vdd/4), and M9, the replica
  switch, has a VGS of 0.11 V there. A denser replica would lift both, but it raises lo_bias and
  the peak switch VGS by the same step and changes the switch timing, so it is left open.
- **lo_bias offset.** The sink mirror's drain-voltage mismatch and the enable device's drop put
  lo_bias 37 mV low at ff. A wider enable device and a trimmed subtraction resistor hold it within
  12 mV.
- **Bias termination diodes.** The first common termination, a 2 um / 4 um PMOS diode, needs 1.04 V
  of VSG at 10 uA, so the bias mirrors had no headroom at 1.08 V. Every block now terminates its
  bias input in a 16 um / 2 um diode (0.57 V at ss_cold).
- **C_rf above its budget.** The switched capacitance measured at the RF node was about 0.157 pF
  at tt. Removal tests at ss_hot put 50 fF on the four switches, about 52 fF on the cascodes
  (mostly their output admittance through the heavily loaded source nodes), 37 fF on the three
  wire estimates and 8 fF on the rppd sense divider. Narrower switches, smaller cascodes, a
  quarter-length divider and cascode drains placed against the coupling capacitor brought it to
  about 115 fF, and a second round brought it down further (signoff/pending holds the figure
  while it misses 100 fF).

## Baseband

- **CM sense pair margin.** Its drain-source voltage is a VSG of the load plus a VGS less a VSG of
  the mirror, which does not follow vdd, so it was smallest at ff_hot (0.044 V). A 5/1 um pair,
  10/1 um reference device and 80/2 um PMOS mirrors give 0.126 V.
- **NMOS diodes at ff_hot.** At 85 C and long L their threshold is only 0.13 to 0.15 V, so the
  devices they feed lost margin (MB2 0.062 V). The mirrors now run at L = 1 um and higher
  current density, and the worst baseband device keeps 0.106 V.
- **M4 margin with a longer channel.** M4 at L = 2 um (so that gm4 falls against gm3) kept only
  0.110 V at ss_cold. A 40 um M1 lowers the M1 gate and gives M4 0.136 V.
- **Trim reach after halving C.** With the load's currents and node capacitance halved, code 7
  gave 2.218 MHz at ff_cold, because the 0.2 pF IF load and the MOS parasitics do not scale. The
  fixed capacitor was retuned for 1.96 MHz at tt, and code 7 gives 2.152 MHz.
- **Output wiring far above its estimate.** The drawn outputs carry 114 to 130 fF of wiring
  against the 10 fF estimate, which moved the untrimmed tt centre from 1.96 to 1.73 MHz and left
  ss_hot at code 0 with 1.83 MHz. The layout was compacted first (load capacitors beside the load
  devices, 0.2 um tracks; the first drawing carried 280 to 330 fF), and the fixed capacitors CIP
  to CQN were then made 11.6 um squares in place of 15.1 um, taking the wiring's place.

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

## Layout

- **Thick-oxide marker over the n-well.** Tap strips touched the poly end caps, and Magic took the
  poly over the n-tap for a varactor and grew ThickGateOx. Rows are now spaced by each generated
  cell's bounding box.
- **rppd not recognised.** Magic writes no EXTBlock, and a first fix grew it from poly only, which
  misses the body drawn on PolyRes. The script now grows EXTBlock over poly and PolyRes.
- **Via pads at the switch pitch.** A 0.4 um via2 pad came too close to the next strap at the
  0.51 um column pitch of the 0.13 um switches (M2.b). The pads are 0.3 um now.
- **M_RE drawn 1 um narrow.** Tcl integer division made 11/2 into 5, which LVS caught. Every size
  division is done in floating point.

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
- **Mixer conversion twice too large in the NF script.** The script used 2 sin(pi/4)/pi = 0.450 from
  RF current to i_d = (i_p - i_n)/2, the first Fourier term of one 25 % window before the mixing
  halves it. The real figure is sqrt(2)/(2 pi) = 0.2251, and an ideal four-phase mixer in ngspice
  gives 0.2244. The baseband share of F had read four times too small, and the unit case could
  not see it because it built its input from the script's constant. The constant is typed into
  the case now.
- **Switched capacitance doubled in the ring.** The ring that stands for C_rf had 1/(f_LO C_rf)
  between adjacent TIA inputs. Charge moves one way round the ring, so its lossy part is
  2/(f_LO C_rf).
- **RF noise read at the wrong place.** The noise bench read v(tia_ip), so noise made in the
  TIA-input equivalent counted with the impedance of that node. It reads the switch current now.
- **Gain read low.** chain multiplied a TIA-input current that already carries the switched
  capacitance's loss by a Z_T read where the ring draws current too. Z_T is read at ammeters
  between the ring and the TIA inputs, at the code that the trim search picks.
- **C_rf probe lost under .save.** With the probe's control block shared by include, a deck that
  keeps only some vectors (.save) lost the probe's nodes and its ring length came out empty. The
  chain transient no longer carries the probe at all: hayrick.chain reads Z_T on the trim
  bench's baseband, which also took two basebands and a probe out of the 160 ns transient.
- **Start-up operating point at ss_cold (open).** With the extracted baseband the start-up
  bench's operating point at ss_cold converges only through ngspice's transient fallback, which
  signoff notes, and at the other corners through gmin stepping. The transient from zero then
  settles within 20 mV of every level of that point, so the row stands on it, but a plain DC
  solution at ss_cold is still open.
- **Inner probes of a drawn cell.** The start-up bench read the M5 gates as
  v(xdut.xbaseband.xtia_i.cmfb) through hayrick_front, which the extracted netlist does not have.
  The bench now places the four blocks at its top level, so signoff maps each cell's inner nets.
- **Noise plots numbered by analysis.** A one-point noise run with a contributor summary makes its
  spectral plot alone, so fixed plot names picked the wrong sweep. The deck prints each dump right
  after its run, and hayrick.contributors refuses a dump at the wrong frequency.
- **Every operating point slowed by the C_rf probe.** The probe (its own LNTA, mixer with the LO
  low, bias cell and baseband) sat beside each bench's circuit, and their joint operating point
  needed gmin stepping of some 250 iterations each time; a trim search took 67 s, of which 60 s
  went to its sixteen operating points, and 15 s without the probe. The probe is now a deck of
  its own (benches/rf_node.sp) whose ring length the bench's deck receives, and the stability
  deck reads C_rf at its own mixer. A bench run without the ring fails, because lring's default
  of zero is not a length that the rppd model accepts.
- **Fault patch lost with the redrawn schematic.** The OTA-taps fault patch was written against
  the old device grid of lnta.sch and no longer applied once the sheet was redrawn; signoff
  reported the failed patch. It was made again against the new sheet, and its netlist was checked
  to swap the gates of MA and MB.
- **Stability probes lost in a command bench.** Run through hayrick.ring, the stability deck
  asked for v(xdut.xtia_i.boost_p), which the extracted baseband names xtia_i_boost_p, and every
  measure failed. signoff maps such probes in a deck only, so the stability bench stays a deck.

## Model
- **Model gain 2.2 dB above the transistors'.** The first model took i_d as 0.2251 of the
  held-on switch's RF current, but a sixth of the mixer's current circulates in the ring
  (the switched C_rf) and never reaches the TIA. The model bench now reads the share that enters
  the TIA inputs from the pole runs (0.837 at tt), and the mixer applies it. The noise density
  stays referred to the mixer's whole current, as the NF script refers it.
- **TIA third-order product out of phase with a cubic.** The baseband's product at 2 MHz from
  tones at 100 and 198 MHz lies 68 degrees off the phase of a memoryless cubic at tt, a sign of
  memory at those frequencies. With the sign of its in-phase part the model's TIA expanded while
  the LNTA compressed, the two products cancelled in part, and the model read an out-of-band IIP3
  of +10.4 dBm at tt. A memoryless model cannot carry that phase, so it keeps the product's size
  with the compressing sign, under which the two products add, and the bench prints the phase.
  The product also moves with the window: read from 1.5 to 2 us instead of 1 to 1.5 us it came out
  25 % smaller at tt, because the start of the tones still rings in the complex pole. The bench
  keeps the 1 to 1.5 us window (0.2 ns steps, which gave the same product as 0.1 ns within 3 %),
  so the TIA's share of the model's IIP3 carries that uncertainty, about 1 dB.
- **Model-moving fault at 10 minutes.** Under the polarity fault the model bench ran every block
  run at five corners on the two cores that a fault gets, and the two-tone run alone took two
  minutes a corner. The pole fit now reads the trim search's own tables, and where the search
  finds no centre (every code of a mirrored pole peaks at the sweep's edge) the bench makes
  neither the two-tone run nor the chain, whose products need a wanted channel to be referred to.
- **Model stopped on the mirrored pole.** The model refused a load whose fitted centre is
  negative, so under the polarity fault the model bench crashed instead of printing a failing
  image rejection. A negative centre is a pole that turns the other way, and the model now takes
  it; a unit case checks that a mirrored pole gives minus the hand-worked rejection.
- **No point at 2 MHz.** The trim search's sweep (100 points a decade from 0.2 MHz) has no point
  at exactly 2 MHz, so the model bench's first read of the ring share failed at every corner. The
  share is interpolated between the two neighbouring points.
- **Verilator build of 17 MB.** The parameter-name lookup was inlined with its loops unrolled into
  every caller, which took nearly two minutes to compile. The names are now built once into an
  array and the lookup is kept out of line.
- **A linear model read IIP3 = +29 dBm.** Switching the two strong tones on leaves a trace of a
  tone at 2 MHz after ten time constants. A product below 1e-6 of a tone at the input is now read
  as linear and printed as such.
