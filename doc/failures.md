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
- **Noise figure at ss_hot (closed by the feeds).** With the methods fixed the first cut read
  10.48 dB at ss_hot. Cutting C_rf (attempt 1), MP1's drain capacitance at the cascode source
  (attempt 2) and the baseband's noise currents brought it to 9.60 dB, and active gm-boosting of
  the CG gates (attempt 3) lost to its own inverter noise. The cause was the RF current lost before
  the mixer: RN and RP took 30 % of the current entering the CG sources, which also raised the CG
  devices' own noise to about 2.4 gamma. Source-degenerated current feeds in place of RN and RP,
  with the stack current raised for the match, brought ss_hot to 8.38 dB (doc/noise.md).
- **Feeds deep in triode on the first sizing.** The first feeds (150 um NMOS, 300 um PMOS at
  0.5 um, 0.06 V drops) were left 0.04 to 0.07 V of drain-source voltage, because the CG gate
  replicas still set sn and sp for RN and RP. The PMOS feed then could not deliver the NMOS feed's
  current, the level loop ran out of range and out sat at 0.46 V at ss_hot, and each feed's
  output conductance (up to 7 mS) shunted more of the input than RN and RP had (11.3 dB at
  ss_hot). The replicas were re-ratioed to the CG devices' current density and their resistors
  lengthened, so that sn and sp sit about 0.17 V inside the rails.
- **Narrow cascodes against C_rf.** With the stack current 40 % higher, 20 um and 40 um cascodes
  cut their saturation voltage but put C_rf at 122 fF. The cascodes are 14 um and 28 um, and the
  mixer switches went from 17 um to 9.5 um, which also lowered the noise estimate (the ring
  follows C_rf). The PMOS cascode's output admittance depends on its drain-source voltage: a
  lower pcas that gave MP1 0.03 V more raised C_rf by about 3 fF at tt and at ff, 85 C, 1.08 V
  (99.0 fF) for 0.01 to 0.06 dB of NF, so pcas was left where it was.
- **Cascodes removed (attempt b, not adopted).** Without MN2 and MP2 the feeds saturate with room
  to spare, but the CG drains sit on out: C_rf is 200 fF at ss_hot and the ring's noise doubles
  the baseband share (NF 9.49 dB). Removing only MP2 gave 156 fF and 8.68 dB.
- **Review netlist not valid SPICE.** The LNTA netlist sent for review came from a scratch
  generator that left a Python fragment on one line, and ngspice silently dropped the two
  devices on it (the vdd ESD diode and a 500 kohm pull-up on the PMOS CG gate replica). The
  fresh reviewer caught it. The first sizing round ran without both devices, and with them back
  the noise estimate rose by 0.2 dB at ss_hot and 0.5 dB at ss_bcs. Every later figure comes
  from the xschem netlist. The pull-up, which raised pgate by 51 mV and squeezed the PMOS feed,
  was left out, because the NMOS feed already turns the stack off with iref at zero (80 pA of
  stack current at ss_cold in the reviewer's run).
- **Saturation margin of the stack (open).** The stack is the PMOS feed and its resistor, MP1,
  MP2, MN2, MN1 and the NMOS feed and its resistor in series. At ss_hot the four stack devices
  need about 0.75 V of vdss and each saturated feed about 0.2 V with its 0.055 V drop, so 1.08 V
  leaves the feeds at the edge of triode (MPF -0.051 V, MNF -0.043 V) and MP1 at -0.084 V. The
  cascode-bias devices share the same headroom (MN1 with MB5 under ncas, MP1 with MB7 over pcas):
  ncas sits within 0.07 V of vdd at ss_hot by its definition (the NMOS cascode's gate drive over
  dn1), so no current source fed from vdd can keep its margin there. The stack is sized to share
  the shortfall, and signoff/pending has each figure.
- **Cascode at minimum length.** MN2 at 0.13 um saves switched capacitance and saturation voltage
  but needs about 0.05 V more gate drive, which comes out of MN1 and MB5. It was kept for C_rf.
- **Wider bias diode lost its own margin.** Widening MB2 to lower MB7's saturation voltage dropped
  MB2 to 0.089 V at ff_hot, because a diode's margin is VGS less vdss. MB2 is 6 um and MB7 3.75 um.
- **Output capacitance.** The LNTA output carried about 90 fF, nearly the whole of the mixer's
  0.1 pF switched-capacitance budget (see C_rf below).
- **Cascode noise set by the CG drains.** The source node of MP2 carries about 150 fF, most of it
  MP1's drain, and that of MN2 about 100 fF, most of it MN1's. With the feeds the two cascodes
  still give 0.89 of F at ss_hot (doc/noise.md). A PMOS cascode in triode adds as much as MP1
  (0.65 each at ss_hot), which is why the PMOS side's margins were balanced first.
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
  ss_cold). With the LNTA's current-source feeds the
  switches went to 9.5 um (5 fingers) for C_rf, about 145 ohm at ss_cold. Wider switches convert
  more of the RF current in the chain (0.826 mS per volt of EMF at 17 um against 0.805 at 10.6 um
  and 0.787 at 8.5 um, ss_hot) but raise C_rf by about 3.5 fF a finger.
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
  10/1 um reference device and 80/2 um PMOS mirrors gave 0.126 V (the mirrors are 28/0.5 um now,
  for the bias loop's step, below).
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
- **Boost gain below plan (open, tried).** The 70 um / 1 um boost NMOS has gm/gds of 25 to 39, so
  A is 24 to 32 and the TIA input impedance at 2 MHz 500 to 1330 ohm a side. A boost gain of 38 to
  49 was tried on a drawn and extracted baseband of its own, and not taken because NF rose by 0.06
  to 0.13 dB with the feeds' LNTA (doc/noise.md). What it took, for a later attempt:
  - M3 at 150 um / 5 um in 25 um fingers (wide fingers lower the long device's threshold and put
    the input at 0.28 V at ff_hot) and M4 at 150 um / 3 um, because at ss_cold the 2 um M4 held A
    near 37.
  - A 2 kohm rppd in series with each 4 pF input capacitor (14.7 % worst overshoot). 8 and 12 pF
    gave only 23 and 20 % on the extracted baseband, because the long device's channel charge
    delays its current near crossover, and widened the block by half or more. M3's gate then adds
    about 5 pF at the input and is the RF sink.
  - 40 um / 1 um CM sense mirrors in place of 80 um / 2 um, because the slower boost loop took the
    CM loop to -6.3 dB at ff_cold.
  - One M4 gate line shared by both TIAs. With M3's lower gm/Id a 13 % error in one TIA's
    MB2/MB3 mirror put the I and Q input levels 12 mV apart, the ring carried 2.8 uA from one TIA
    to the other (M5 sinks 1.8 uA), and the 20-sample image rejection fell to 8.5 dB. Shared, the
    levels sat within 0.32 mV and the worst sample read 15.3 dB (12.9 dB on the kept TIA), which
    bears on the first stage's I/Q balance.
  - The boost amplifier's noise reaches the output through the input admittance, and it rose two
    to three times with M3's gate capacitance and lower gm/Id.
- **cap_cmim unit sizes in the layout script.** A 2 um CM capacitor shorted cmfb to vss in LVS,
  because the top-plate strap at h - 1.2 um and the bottom-plate via stack at -h + 0.6 um overlap
  for a half-width h of 1 um. Units of 31.6 and 36.5 um a side came out of LVS with their top plates
  unconnected, while 25.8 and 28.9 um pass, so a larger capacitor must use more units.
- **Load degeneration below plan (open).** The 0.08 V drop limit with gm/Id of 25 to 33 allows
  g R_s of about 0.7, not 2. Load PMOS devices are 1 um long, because 5 um buys no VSG at 2 uA and
  its gate area would exceed the node's capacitance budget. The untrimmed spread, 1.56 to
  2.62 MHz, stays inside the trim's reach.

- **I/Q amplitude imbalance from each TIA's own bias chain.** The 20-sample trim run at tt found the
  differential I and Q outputs up to 2.52 dB apart at 2 MHz under the wanted drive (sample 19,
  12.85 dB image rejection), which would have let the image into the wanted sequence behind any
  second stage. We reran sample 19's trim deck at its code with copies of the kit's mismatch
  libraries in which every draw is still taken but applies only to chosen devices. The bias chains
  of the two TIAs (MB1 to MB4, MR1, RR, MR2) alone gave 2.07 dB and every other device together
  0.28 dB, and the I TIA's MB3 alone gave 1.29 dB; samples 3 and 1 showed the same. Each TIA set its
  boost-load current, CM sense tail and reference from its own 4 um / 1 um mirror, so an offset
  there moved that TIA's input level and gain alone. The two chains are now joined at nbias, pload
  and vref (each TIA holds half of one chain), so an offset moves I and Q together. The worst of 20
  samples on the extracted baseband read 0.35 dB before the second stage went in, and the chain's
  own draws moved it by less than 0.001 dB there.

- **TIA bias loop rang on a step.** A 1 ns common-mode step of 0.2 uA into each I TIA input
  overshot at cmfb by 23.9 to 30.1 % at the picked codes (ss_cold worst), and the first stage's
  output common mode by 40 and 45 % at tt and ss_cold, against the 20 % row. The loop gain, cut common-mode at the
  sense pair's gates, has 11 to 13 dB at DC and crosses at 4.7 to 6.9 MHz with 52 to 60 degrees
  of margin. We first took cmfb (CM, M5D) and the load nodes for the two poles, but a larger CM
  made it worse, so the 80 / 2 um sense mirrors MPA to MPD (160 um2 of gate each) set the
  slowest pole. Overshoot at cmfb on scratch copies of the extracted netlist with device lines
  edited (tt, ss_cold, ss_hot, picked codes, step 0.3 us into a 3 us run):

  | Attempt | tt | ss_cold | ss_hot |
  |---|---|---|---|
  | as drawn (CM 5.77 um square, mirrors 80 / 2 um) | 27.2 | 30.8 | |
  | CM 11.5 um square | 32.4 | 36.4 | |
  | CM 23.1 um square | 40.9 | 44.7 | |
  | mirrors 40 / 1 um | 13.5 | 16.5 | 18.2 |
  | mirrors 30 / 0.75 um | 10.4 | 13.2 | 15.2 |
  | mirrors 20 / 0.5 um | 8.1 | 10.5 | 12.8 |

  The mirrors are now 28 / 0.5 um, drawn and extracted. 20 / 0.5 um took the reference device
  MAR to 0.105 V beyond saturation at ff_hot, and the wider mirror lowers their VSG and gives it
  back (0.106 V is the worst baseband device, the nbias diode, as before). The loop now has 74 to
  79 degrees of margin at 5.4 to 8.2 MHz, the stability bench reads 4.5 to 10.4 % (ss_hot worst),
  and the first stage's I/Q common-mode loop fell by 4.2 to 10.1 dB. The 20 mismatch samples at
  tt hold: image rejection 32.0 dB, I/Q imbalance 0.37 dB and CM loop gain -21.4 dB at worst. At
  ff_cold with code 0, which the trim search visits but never picks there, the step still
  overshoots by 31 % (56 % before). The I/Q common-mode coupling through the joined bias chain was
  not isolated in these runs.
- **The two TIAs' joined bias loops rang together.** With 0.2 uA stepped into all four TIA
  inputs at once, or into the shared vref, the bias loop overshot by up to 26.6 % at ss_hot and
  18.0 % at tt (`signoff sim ... stability` on a479221), against the 20 % row; the bench had
  stepped the I TIA alone, which splits between the I-with-Q and I-against-Q modes and read the
  better damped mix. Scratch AC runs on the extracted baseband, cut at both TIAs' M5 gates at
  once, gave the I-with-Q mode 6.4 to 8.5 dB at DC, crossover at 6.7 to 9.4 MHz with 74 to 83
  degrees, but -137 degrees at 10 MHz (ss_hot), so L/(1+L) peaked 0.9 to 2.8 dB above its DC
  value. Cutting the complex load's common-mode tails (a large inductor in series with RD, RXA
  and RXB) raised the DC gain to 12 to 49 dB but left the peak at 3.0 to 3.4 dB, so the load's
  low common-mode gain is not what rings; the phase lies in the output pole and the input node's
  boost dynamics. Attempts, scratch transients on edited copies of the extracted netlist (worst
  read, ss_hot):

  | Attempt | ss_hot | Other |
  |---|---|---|
  | as drawn (CM 5.77 um square to vss) | 26.6 | 18.1 tt |
  | CM 11.5 um square (AC) | peak 3.5 dB | |
  | CM 25.82 um square with a 15 kohm rppd in series | 9.9 | 8.7 to 11.1 at the other corners; I/Q CM loop gain -17.0 dB at ss_hot |
  | the same with 36, 46 or 61 kohm | 2.4, 2.3, 3.8 | ff_hot 3.2, 1.4, 0.4 |

  The compensation is now CM, one CINP unit (25.82 um square), in series with RC, a 120 um rppd
  (61 kohm), drawn and extracted (block 352 x 369 um). Above about 2 MHz cmfb's impedance falls
  from 26.6 to 18.5 kohm (tt), the I-with-Q loop crosses at 4.2 to 6.7 MHz with 94 to 102
  degrees and 13 to 15 dB of gain margin, and L/(1+L) no longer rises above its DC value. The
  bench reads 0.2 to 2.5 % at the five corners (af3255f). The price is 1.5 dB of the first
  stage's I/Q common-mode loop gain at tt (-21.8 dB, was -23.3; mismatch worst -21.2 dB).

## Second-order stage

- **Input bias resistors load the first stage.** Each input of the stage is AC-coupled through
  1.5 pF to a pair gate that an 800 kohm rppd holds at vref. Through the coupling capacitor that
  resistor loads the first stage's high-impedance output by about 1 uS a side, which widened the
  first stage's pole: its own image rejection fell from 15.6 to about 14.0 dB at tt and its
  transimpedance at 2 MHz from 422 to 349 kohm. A 3.5 Mohm rhigh in its place gave the first stage
  14.7 to 15.2 dB back, but the stability bench's common-mode step on the stage's first node then
  overshot by 26.5 % at tt (27.9 % at ss_cold), although the stage alone driven from ideal sources
  still showed about 10 %. The rppd's load and substrate capacitance damp a common-mode path
  through the first stage's output, so the rppd stays until that path is mended. The total
  image rejection is 41 dB or more at every corner with it.
- **Swing below the first stage's (two attempts).** The stage alone reaches 1 dB compression at
  1.16, 1.04, 1.01, 1.18 and 1.03 V pp differential at its input (tt, ss_cold, ss_hot, ff_cold,
  ff_hot) with 1.05, 0.90, 0.90, 1.06 and 0.95 V pp at its output, short of 1.0 V pp at three
  corners. Moving the input pairs' gates to vref1 for a wider linear range (0.33 V) pushed the
  pairs toward triode and lowered the 1 dB input to 0.85 V pp at ss_hot; keeping the gates at vref
  with a 0.31 V range and 0.3 dB more gain gave 0.96 V pp at ss_hot and a 31.8 % overshoot on the
  first node's common-mode step. Both were taken out. The compression is set by headroom at the hot
  and low-supply corners more than by the pairs' linear range. At tt the in-band run
  (make compression) finds the first stage at 0.48 V of differential amplitude at the whole
  baseband's 1 dB point, below the stage's own 1 dB input of 0.57 V.
- **Centre off the first stage's at the hot corners.** With one trim code for both stages the
  stage peaked 7.5 to 8 % above the first stage at ss_hot and ff_hot, because it drifts 6 to 8 %
  from cold to hot against the first stage's 19 %. 0.18 pF more fixed capacitance on each node
  moved the whole baseband's centre from 4.7 to 2.7 % above the first stage's at ss_hot and from
  4.8 to 3.4 % at ff_hot.
- **Chain transient too long for CI.** With the stage's 179 devices the chain's 110 ns transient
  took 12.1 CPU minutes at tt on ngspice's default sparse solver, and the chain runs in both the
  chain and the model benches at every corner. The transient now uses the KLU solver, which took
  8.3 CPU minutes with conversion 0.43 % and phase 0.13 degree from the sparse solver's (README).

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
  deck read C_rf at its own mixer until it came to run the trim search (below). A bench run without the ring fails, because lring's default
  of zero is not a length that the rppd model accepts.
- **Fault patch lost with the redrawn schematic.** The OTA-taps fault patch was written against
  the old device grid of lnta.sch and no longer applied once the sheet was redrawn; signoff
  reported the failed patch. It was made again against the new sheet, and its netlist was checked
  to swap the gates of MA and MB.
- **Stability probes lost in a command bench.** Run through hayrick.ring, the stability deck
  asked for v(xdut.xtia_i.boost_p), which the extracted baseband names xtia_i_boost_p, and every
  measure failed. signoff maps such probes in a deck only, so the stability bench stayed a deck
  until it needed the trim search's code. hayrick.picked now renames a probe x.a.b to x.a_b where
  the netlist holds that flattened net, and unit cases check both netlists.
- **Bias loop judged on a ramp at code 4.** The stability bench drove the TIA bias loop with a
  common-mode current ramp of 1 us, about eight periods of the loop's ring, and held code 4 at
  every corner. A ramp that slow shows no overshoot in a loop that is not nearly unstable, so the
  bench printed -0.03 to -0.11 % while a step overshot by 24 to 30 %. The step now has a 1 ns
  edge, 0.9 us after the boost loop's step, and hayrick.picked runs the trim search first and
  sets its code. A unit case runs the bench's own steps and reads on a loop of damping 0.4
  (25.38 % worked by hand, 25.38 % read).

- **Input-impedance ammeters shorted the RF half.** The first ammeters for zin_ohm named the
  baseband's inputs tia_ip and so on, which the noise deck's RF half already uses for its
  TIA-input equivalent. The two halves were joined and NF read 21.9 dB at tt. The IF baseband's
  inputs are bb_ip to bb_qn now, and a unit case reads the bench's own zin lines on 300 ohm per
  input (300.0 ohm).
- **Noise bench's gain above the chain's (open).** With 9.5 um switches the gain that the noise
  bench implies lies 0.3 to 0.8 dB above chain's (0.8 dB at ss_hot), against 0.5 dB or less with
  17 um switches. The held-on switch sees a steady on-resistance, while the real switches lose
  current to the RF node's capacitance at each transition, which grows with their on-resistance.
  The estimate refers the baseband and ring noise through the held-on conversion, so it reads
  those shares low by that ratio (about 0.35 of F at ss_hot, 0.2 dB of NF). The row keeps the
  specification's method, and the README quotes both gains.

- **Budget configuration among the sign-off ones.** The RF current budget's configuration was
  first placed in signoff/, whose every configuration CI must run whole, though the budget is a
  make target outside CI. It is in budget/ now, as the crossings' is in crossings/.

- **Stage loop steps read with the TIA bias step.** The second-order stage's common-mode steps
  first shared the stability bench, where its first-node step at 1 us fell inside the TIA bias
  loop's slow common-mode ramp, which reaches the stage's first node through the coupling
  capacitors. The first node read 11.2 % at tt there against 8.1 % alone, and the bench's 0.2 ns
  step over 9 us took about 10 minutes a corner. The stage's loops now have a bench of their own
  behind the extracted baseband, at a 2 ns step (8.28 % against 8.09 % at 0.2 ns, at tt).
- **Model bench on CI's critical path.** The model bench waited for its trim search, block runs and
  model before starting the chain's transient, and took 12 to 14 minutes a corner in CI. The
  transient needs only the picked code, so it now runs beside the block runs.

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
- **Polarity fault passed behind the second stage.** With the first stage's I/Q coupling wired
  the wrong way, the whole baseband still rejects the image by 10 to 20 dB behind the second-order
  stage (19.5 dB in the model at tt in a scratch run), which passes the 10 dB rows. The transistor
  fault now aims at the total row (30 dB) and the model's at its own total on the short
  model_total bench, which runs the trim search and the model's image rejection only.
- **A linear model read IIP3 = +29 dBm.** Switching the two strong tones on leaves a trace of a
  tone at 2 MHz after ten time constants. A product below 1e-6 of a tone at the input is now read
  as linear and printed as such.
