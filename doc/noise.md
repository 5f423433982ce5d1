# Noise

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The
noise bench runs the LNTA at RF with one mixer switch held on (its current is the output), and the
baseband at the IF fed through the ring of 2/(f_LO C_rf) that stands for the mixer's switched
capacitance. hayrick.noise combines the two through the mixer's conversion of sqrt(2)/(2 pi),
adds the odd LO harmonics (weighted 1/n^2) and the image noise over the image rejection, and
refers the 50 ohm source to 290 K. The shares below are shares of F, so F = 1 + their sum. The
bench also prints the gain that its two runs imply and the TIA input impedance at 2 MHz.

Every table is at ss_hot (ss, 1.08 V, 85 C, wcs passives), the worst corner, on the schematic.
The per-device tables come from the densities that the noise bench writes for every generator at
the wanted channel (2.442 GHz), at the third harmonic's sideband that folds onto it (7.318 GHz,
weighted 1/9) and at the IF (2 MHz), through

    signoff sim signoff/hayrick_front.toml noise --corner ss_hot --out build/noise_table
    python3 -m hayrick.contributors build/noise_table/spec/noise/ss_hot 85

The LNTA-side share of a device is its density in the switch current over that of the source
resistor, referred to 290 K. The baseband table gives each group's part of the output noise
(I and Q, both sides of each TIA and the four ring resistors summed).

## Current budget

Every noise source behind the CG drains is referred to the input through the square of the
RF-to-TIA conversion, so we keep a budget of where the RF current goes. `make budget CORNER=C`
runs the s11 bench's circuit (source, bond wire, LNTA, one held-on switch, ring and baseband) at
2.442 GHz with a 1 V EMF and a zero-volt ammeter on every device pin at rf_in, sn, sp, dn1, dp1
and out (hayrick.budget, budget/budget.toml), checks that every node's currents sum to zero, and
sets the chain bench's i_d beside it. The ideal is the 7.67 mS that a lossless match delivers into
85 ohm from 50 ohm. Currents are magnitudes of AC phasors, so the current into the CG sources
carries the match's reactive current and can exceed the ideal, and the capacitive currents on sn
and sp are partly the match's shunt arm rather than a loss.

| Step (mS per volt of EMF) | tt, RN and RP | tt, feeds (a) | tt, no cascodes (b) | ss_hot, RN and RP | ss_hot, feeds (a) | ss_hot, no cascodes (b) |
|---|---|---|---|---|---|---|
| into the CG source nodes | 8.20 | 9.58 | 9.68 | 7.69 | 9.70 | 9.67 |
| share taken by the other devices on sn and sp | 28.5 % | 26.6 % | 24.6 % | 29.9 % | 33.4 % | 31.4 % |
| MN1, source current lost before its drain | 9.7 % | 11.4 % | 22.5 % | 13.4 % | 15.7 % | 30.8 % |
| MP1, the same | 16.6 % | 21.1 % | 24.2 % | 24.0 % | 31.9 % | 31.3 % |
| cascodes, lost | 2.2 % | 3.5 % | none | 2.4 % | 4.0 % | none |
| into the TIA (held-on switch) | 4.88 (64 %) | 6.28 (82 %) | 6.17 (80 %) | 4.21 (55 %) | 5.18 (67 %) | 5.01 (65 %) |
| chain's i_d | 0.878 | 1.110 | 0.895 | 0.682 | 0.811 | 0.639 |
| i_d over the TIA current | 18.0 % | 17.7 % | 14.5 % | 16.2 % | 15.7 % | 12.8 % |

With RN and RP the resistors themselves took the 28 to 30 % on sn and sp. With the feeds that
share is mostly capacitive: the feeds' drains and the estimated bottom plates of CN and CP now
form the match's shunt arm, which CIN used to be. The TIA current rose by 29 % at tt and 23 % at
ss_hot. Without cascodes the CG drains sit on out, C_rf doubles, and the ring takes the gain back.

The tables came from these runs:

    make budget CORNER=tt CHAIN=build/att_a BUDGET_OUT=build/budget_a
    make budget CORNER=ss_hot CHAIN=build/att_a BUDGET_OUT=build/budget_a

with build/att_a from `signoff sim signoff/hayrick_front.toml chain --corner tt,ss_hot` on the
design of each column (RN and RP: commit c97e649; feeds: commit f355a01; no cascodes: a scratch
netlist of f355a01 with MN2 and MP2 taken out and the bias drops re-centred).

## Second plan: current-source feeds

The CG sources are fed by source-degenerated current sources in place of RN and RP. The NMOS feed
(150 um / 0.3 um over 150 ohm of rppd) sets the stack current from a 1/30 replica, and the level
loop's OTA now drives the PMOS feed's gate (160 um / 0.3 um over 150 ohm), which keeps its sign.
Both CG gates take fixed replica biases. The stack current rose by about 40 % (440 uA at tt) to
keep the match from gm_n + gm_p alone, with MN1 at 126 um and MP1 at 154 um, and CIN was removed
because the feeds' drains now sit in the match. The cascodes are 14 um and 28 um, and the mixer
switches 9.5 um, to keep C_rf under 100 fF. A diagnostic run before the change, with RN and RP
replaced by noiseless DC sources of their current, gave 7.98 dB at ss_hot, the bound that real
feeds approach.

At 1.08 V the stack has no room for two saturated feeds under four saturated devices (about
1.25 V would be needed at ss_hot), so the two ways were each tried once at ss_hot with the
baseband of the time:

| | (a) cascodes kept, feeds at the edge of triode | (b) cascodes removed, feeds saturated |
|---|---|---|
| NF at ss_hot (dB, estimate) | 8.38 | 9.49 |
| NF at tt (dB, estimate) | 6.91 | 7.53 |
| C_rf at ss_hot (fF) | 94.8 | 200.0 |
| LNTA share of F | 3.33 | 3.03 |
| harmonics share | 0.78 | 0.74 |
| image share | 0.15 | 0.15 |
| baseband share (ring 68 % and 63 % of it) | 1.62 | 3.96 |
| chain's i_d at ss_hot (mS) | 0.811 | 0.639 |

| LNTA side at 2.442 GHz, ss_hot | RN and RP | (a) | (b) |
|---|---|---|---|
| MP1 | 1.399 | 0.649 | 0.709 |
| MN1 | 1.023 | 0.628 | 0.460 |
| MP2 | 0.748 | 0.651 | |
| MN2 | 0.296 | 0.241 | |
| PMOS feed, device and resistor | 0.196 | 0.440 | 0.406 |
| NMOS feed, device and resistor | 0.205 | 0.343 | 0.271 |
| held-on switch | 0.148 | 0.206 | 1.037 |
| bond wire | 0.102 | 0.102 | 0.102 |
| RO and the sense divider | 0.114 | 0.065 | 0.038 |
| sum of all | 4.247 | 3.333 | 3.029 |

| Third harmonic at 7.318 GHz, ss_hot | RN and RP | (a) | (b) |
|---|---|---|---|
| MP2 | 0.249 | 0.161 | |
| MN2 | 0.122 | 0.080 | |
| held-on switch | 0.109 | 0.108 | 0.320 |
| MN1 | 0.089 | 0.063 | 0.041 |
| MP1 | 0.077 | 0.046 | 0.061 |
| sum of all | 0.698 | 0.507 | 0.470 |

(a) was taken. The CG devices' shares halved, because they now take nearly all of the input
conductance, and the feeds cost about 0.8 of F against RN's and RP's 0.4. In (b) the LNTA side
is a little quieter, but the CG drains on out double C_rf, which fails the 100 fF row and doubles
the ring's share. Removing only MP2, which the fresh reviewer proposed for the PMOS side's
headroom, gave 156 fF and 8.68 dB.

The attempts were run as scratch netlists through `signoff sim` with a copy of the
configuration, then (a) as the committed schematic:

    signoff sim signoff/hayrick_front.toml s11 noise stability startup margins chain \
      --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5 --out build/att_a
    python3 -m hayrick.contributors build/att_a/spec/noise/ss_hot 85

## TIA boost, tried and not taken

With the feeds in place the noise figure stayed above 8.5 dB only at the crossing ss_bcs
(8.52 dB), so the second lever was tried once: the boost gain raised from about 25 to about 44 by
a longer boost device (150 / 5 um with a 150 / 3 um load, not a cascode under M1's gate), with a
2 kohm zero in series with each 4 pF input capacitor to hold the boost loop's overshoot (15 % at
ff_cold), on a drawn and extracted baseband of its own. Run against the feeds' LNTA with
`signoff sim` on a copy of the configuration that points at that baseband:

| Noise bench | tt, kept | tt, boost 44 | ss_hot, kept | ss_hot, boost 44 | ss_bcs, kept | ss_bcs, boost 44 | ff_hot 1.08 V, kept | ff_hot 1.08 V, boost 44 |
|---|---|---|---|---|---|---|---|---|
| NF (dB, estimate) | 6.91 | 6.97 | 8.38 | 8.48 | 8.52 | 8.60 | 8.16 | 8.29 |
| TIA input impedance at 2 MHz (ohm) | 843 | 564 | 1327 | 904 | 1293 | 884 | 1102 | 743 |
| implied gain (dB) | 53.95 | 54.41 | 53.18 | 53.83 | 52.59 | 53.23 | 52.18 | 52.60 |
| baseband share of F | 0.91 | 0.97 | 1.62 | 1.79 | | | | |

Over the five corners the boost gain went from 24 to 32 up to 38 to 49 (43.8 at tt), and the boost
overshoot stayed at 14.7 % or less. The ring loses less current (the gain rises by 0.4 to
0.65 dB), but the boost amplifier's noise, which reaches the output through the input admittance,
rose two to three times with M3's gate capacitance, so NF rose by 0.06 to 0.13 dB. The TIA was left
as it was, and what the attempt took is in doc/failures.md.

## Result

With the feeds, the noise bench gives (design of commit f355a01, later commits change no
circuit; the five corners from `signoff sim signoff/hayrick_front.toml noise --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`, the crossings from `make crossings`):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot, 1.08 V | ss_cold_high | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| NF (dB, estimate) | 6.91 | 6.13 | 8.38 | 5.69 | 7.54 | 8.16 | 5.67 | 8.52 | 5.66 |
| LNTA share | 2.27 | 1.82 | 3.33 | 1.60 | 2.72 | | | | |
| harmonics share | 0.63 | 0.52 | 0.78 | 0.50 | 0.77 | | | | |
| image share | 0.11 | 0.09 | 0.15 | 0.10 | 0.12 | | | | |
| baseband share | 0.91 | 0.66 | 1.62 | 0.51 | 1.06 | | | | |
| TIA input impedance (ohm) | 843 | 829 | 1327 | 500 | 955 | 1102 | 611 | 1293 | 521 |
| implied gain (dB) | 53.95 | 54.19 | 53.18 | 53.58 | 53.60 | 52.18 | 55.10 | 52.59 | 54.44 |
| chain's gain (dB) | 53.40 | 53.72 | 52.38 | 53.31 | 52.97 | | 54.75 | 51.75 | 54.13 |
| C_rf (fF) | 94.9 | 91.8 | 94.8 | 88.3 | 89.8 | 95.8 | 94.5 | 86.7 | **107.7** |

The row holds at every corner and crossing with at least 0.48 dB to spare, and tt meets the
7.5 dB stretch. ss_bcs lies 0.02 dB above the 8.5 dB we aimed for. The noise bench's implied
gain now lies 0.3 to 0.8 dB above chain's, against 0.5 dB or less with 17 um switches, so the
estimate refers the baseband and ring noise through a conversion about 10 % too high at ss_hot
(doc/failures.md). C_rf misses its 100 fF at the crossing ff_wcs, where the NMOS cascode sits in
triode (doc/crossings.md).


## First plan

### First cut, methods fixed

The first cut with the four measurement repairs of the review (mixer conversion, ring, RF noise
read as the switch current, Z_T at the TIA inputs and the trimmed code), from commit 3ffa84c:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NF (dB, estimate) | 8.96 | 7.89 | 10.48 | 7.40 | 9.76 |
| Trim code | 4 | 4 | 1 | 7 | 5 |
| Implied gain (dB) | 46.1 | 46.0 | 45.8 | 45.7 | 45.9 |

At ss_hot F = 11.17 = 1 + LNTA 4.46 + harmonics 1.44 + image 0.19 + baseband 4.08, and C_rf is
165 fF.

| LNTA side at 2.442 GHz | Share of F |
|---|---|
| MP1 (PMOS CG) | 1.236 |
| MP2 (PMOS cascode) | 1.029 |
| MN1 (NMOS CG) | 0.931 |
| held-on switch | 0.354 |
| MN2 (NMOS cascode) | 0.325 |
| RN | 0.207 |
| RP | 0.193 |
| bond wire | 0.102 |
| RO (output to ref_mid) | 0.059 |
| sum of all | 4.461 |

| Third harmonic at 7.318 GHz | Share of F |
|---|---|
| MP2 | 0.269 |
| held-on switch | 0.260 |
| MN2 | 0.133 |
| MN1 | 0.079 |
| MP1 | 0.056 |
| sum of all | 0.839 |

| Baseband at 2 MHz | Part of output noise |
|---|---|
| ring (switched C_rf) | 60.8 % |
| complex load | 13.6 % |
| boost load M4 | 10.7 % |
| boost device M3 | 9.1 % |
| M5 | 5.4 % |
| M1 | 0.4 % |

The cascodes are noisy because their sources carry the CG devices' drain capacitance. The ring's
share follows C_rf, and the boost amplifier's share follows C_rf squared, because its voltage
noise turns into current through the same source admittance.

### Attempts

The three attempts on the LNTA side were itemised at ss_hot in scratch decks, which are not kept:
the RF half of the noise bench with the cells of each attempt, and the held-on gate copied from
lo_bias as the first-cut bench did. That copy adds the bias cell's lo_bias sink (bias M12, about
0.13) which the project bench, whose held-on gate is fed through the gate resistor, does not
have. The harmonic column is the third harmonic's one sideband over 9.

#### Attempt 1: switched capacitance

By removal tests at ss_hot the four switches carried 50 fF of the 165 fF of C_rf, the cascodes
MN2 and MP2 about 52 fF (mostly their output admittance through the heavily loaded source nodes,
not junction), the three wire estimates 37 fF and the rppd sense divider about 8 fF. The change
set was: mixer switches 18 um, MN2 12 um and MP2 24 um with their gate resistors re-centred, the
sense divider at a quarter of its length, and the LNTA output wire estimate at 8 fF with the
cascode drains placed against the coupling capacitor. C_rf fell to 115.5 fF and the switch's
share halved, but the LNTA share did not move.

| Device | 2.44 GHz | 7.32 GHz |
|---|---|---|
| MP1 | 1.319 | 0.059 |
| MP2 | 1.096 | 0.298 |
| MN1 | 0.954 | 0.082 |
| MN2 | 0.355 | 0.140 |
| RN, RP | 0.401 | 0.016 |
| held-on switch | 0.158 | 0.110 |
| bias M12 (gate copy) | 0.136 | 0.037 |
| bond wire | 0.102 | 0.001 |
| sum of all | 4.655 | 0.776 |

#### Attempt 2: cascode source capacitance

The cascode noise is set by the capacitance at the cascode sources, which the CG devices' drains
dominate (MP1 gives about 90 fF of the 147 fF at dp1, MN1 about 65 fF of the 100 fF at dn1).
Attempt 1 plus MP1 at 110 um with its replica scaled gave C_rf 114.6 fF and an LNTA share of
4.36. A narrower MN1 gave nothing more, because the CG's own noise rises as its gm falls. This
sizing went into the schematics, and a later round for C_rf and the saturation margins (17 um
switches, a 1.2 pF coupling capacitor, smaller cascodes, denser bias devices) left the LNTA
share at 4.25.

| Device | 2.44 GHz | 7.32 GHz |
|---|---|---|
| MP1 | 1.449 | 0.088 |
| MN1 | 0.936 | 0.073 |
| MP2 | 0.716 | 0.250 |
| MN2 | 0.343 | 0.140 |
| RN, RP | 0.400 | 0.019 |
| held-on switch | 0.149 | 0.108 |
| bias M12 (gate copy) | 0.133 | 0.036 |
| bond wire | 0.102 | 0.001 |
| sum of all | 4.361 | 0.750 |

#### Attempt 3: active gm-boosting, prototype

A current-reuse inverter (30 um NMOS, 60 um PMOS at 0.13 um) AC-coupled from rf_in drove both CG
gates, and the stack ran at 1/3.5 of its current, for about 0.56 mW more at tt. The CG, cascode
and resistor shares fell as planned, but the inverter's own noise took their place: its
voltage noise is weighted by the source admittance at rf_in, which the larger match capacitor
needed for S11 raises. Its gain was 3.9 with a 70 degree lag at 2.44 GHz. With the match
capacitor that holds S11 at every corner the LNTA share was 4.73. With a smaller one it was 3.58,
but S11 rose to -7.7 dB at ff_cold. It is an architecture change that did not beat the sizing,
so it was not put in the schematic and not sent for review.

| Device | 2.44 GHz | 7.32 GHz |
|---|---|---|
| boost inverter PMOS | 1.586 | 0.040 |
| boost inverter NMOS | 1.019 | 0.026 |
| MP1 | 0.613 | 0.045 |
| MN1 | 0.415 | 0.032 |
| MP2 | 0.380 | 0.065 |
| MN2 | 0.157 | 0.030 |
| bias M12 (gate copy) | 0.110 | 0.031 |
| sum of all | 4.726 | 0.333 |

#### Baseband

Beside the three attempts the baseband's own noise currents were lowered in its scratch decks,
with the ring set for C_rf = 75 fF and the baseband share referred through 4.6 mS of LNTA
conversion at ss_hot. The first cut gave 1.65 there. The load and M1 currents were halved with
the load's node capacitance (the load's noise current follows its transconductances, and the
centre and bandwidth follow g/C), M5 was made longer, M4 and its mirror went to L = 2 um so that
gm4 falls against gm3, and M1 was widened to give M4 back its margin at ss_cold. The share fell
to 1.41, and Z_T at the trimmed code rose from 215 to 423 kohm.

### Result

With attempts 1 and 2 and the baseband's changes in the schematics, and the baseband drawn and
extracted, the noise bench of the sign-off run gives:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NF (dB, estimate) | 8.13 | 7.22 | 9.60 | 6.70 | 8.90 |
| LNTA share | 3.01 | 2.32 | 4.25 | 2.06 | 3.74 |
| Harmonics share | 0.86 | 0.67 | 1.17 | 0.61 | 1.06 |
| Image share | 0.13 | 0.11 | 0.18 | 0.11 | 0.16 |
| Baseband share | 1.50 | 1.18 | 2.52 | 0.90 | 1.81 |
| C_rf (fF) | 94.6 | 97.1 | 98.0 | 91.3 | 90.8 |

The noise figure is met at four corners and misses at ss_hot by 0.6 dB (F = 9.12 against 7.94),
after three recorded attempts. At ss_hot the LNTA side is now:

| LNTA side at 2.442 GHz | Share of F |
|---|---|
| MP1 | 1.399 |
| MN1 | 1.023 |
| MP2 | 0.748 |
| MN2 | 0.296 |
| RN | 0.205 |
| RP | 0.196 |
| held-on switch | 0.148 |
| bond wire | 0.102 |
| RO | 0.072 |
| sum of all | 4.247 |

| Third harmonic at 7.318 GHz | Share of F |
|---|---|
| MP2 | 0.249 |
| MN2 | 0.122 |
| held-on switch | 0.109 |
| MN1 | 0.089 |
| MP1 | 0.077 |
| sum of all | 0.698 |

The extracted baseband's devices are renumbered, so its split is read on the schematic
(`signoff sim signoff/hayrick_front.toml noise --corner ss_hot --schematic`, NF 9.61 dB):

| Baseband at 2 MHz | Part of output noise |
|---|---|
| ring (switched C_rf) | 68.0 % |
| complex load | 12.2 % |
| boost device M3 | 7.7 % |
| boost load M4 | 6.5 % |
| M5 | 5.0 % |
| M1 | 0.4 % |

What is left at ss_hot is the complementary CG stage itself. Its CG devices and cascodes give
3.5 of the 4.25, at a conversion of 4.3 mS per volt of EMF against the 7.67 mS that a matched
85 ohm input allows, because RN and RP take a quarter of the input current. The ring (the
switched C_rf's kT/C noise) is two thirds of the baseband share and follows C_rf over the square
of that conversion. Closing the last 1.2 of F needs either a larger conversion (bias feeds that
shunt less of the input, which needs headroom the 1.08 V stack does not have) or a CG stage with
less excess noise, which is an architecture change for a later review.
