# hayrick-front

hayrick-front is a 2.4 GHz low-IF receiver front end for a low-power radio SoC on IHP SG13G2, built
from the 1.2 V sg13_lv devices. It takes the antenna input through a bond-wire L-match to a
complementary current-reuse common-gate LNTA, down-converts with a four-phase 25 % passive mixer,
and delivers differential I and Q at a 2 MHz IF from gm-boosted common-gate TIAs into a complex
Gm-C load with a 3-bit trim, followed by a second-order complex Gm-C stage on the same trim word.
The baseband is offset-robust: the cross-coupled I/Q pairs and their shared tails are degenerated
by rppd resistors that carry no differential signal, so the I/Q common-mode loops stay well below
unity.

```
          bond wire
 50 ohm -/\/\-LLLL-+- rf_in (pad, ESD)
                   |
             +-----+-----+ out  +----------+ if_ip/in   +------------------------+ first_ip/in +----------------+ out_ip/in
             | lnta      +----->| mixer    +----------->| baseband               +------------>| complex_biquad +---------->
             | CG N + P  |      | 4 x 25 % | if_qp/qn   |  tia I --+ complex Gm-C| first_qp/qn | 2 integrators, | out_qp/qn
             | reuse     |      | switches +----------->|  tia Q --+-> load, trim +------------>| I/Q coupled    +---------->
             +-----^-----+      +--^----^--+            +------^-----------^-----+             +---^--------^---+
                   | ibias_lnta    |    | lo_0/90/180/270      | ibias_bb  | trim0..2              | ibias_bq | trim0..2
             +-----+---------------+----+----------------------+-----------+-----------------------+--+
  iref ----->| bias: mirrors from iref, LO gate bias (lo_bias)                                         |
             +-----------------------------------------------------------------------------------------+
```

The IP needs no logic to run. The trim word and the four LO phases are pins, driven by the SoC.

## Results

The baseband (both TIAs and the complex load) is drawn in Magic and every figure below simulates
its extracted netlist (Magic's capacitance extraction, parallel fingers merged), with the LNTA,
mixer, bias cell and second-order stage as schematics with estimated wire loads and the kit's
junction areas. The model rows come from the real-number SystemVerilog model, run in Icarus and
Verilator with the parameters of block runs at the same corner. All come from the clean-clone CI
run of `signoff run signoff/hayrick_front.toml` (kind models) on commit 22a35e5 that is recorded
below. The noise figure is an estimate from `.noise` with the mixer replaced by its small-signal equivalent.
Image rejection, the centre and the conversion gain are read at the IP's outputs, behind the
second-order stage; the first stage's own figures are printed beside them.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 40 | 51.7 | 51.8 | 50.4 | 51.9 | 51.4 | transistors |
| Gain implied by the noise bench (dB, for comparison) | | 52.3 | 52.3 | 51.3 | 52.2 | 52.0 | estimate |
| Integrated NF, 1.5 to 2.5 MHz (dB, estimate) | <= 9 | 6.86 | 6.07 | 8.33 | 5.62 | 7.49 | estimate |
| Integrated NF at 1.08 V (dB, estimate) | <= 9 (project row) | | | | | 8.13 | estimate |
| TIA input impedance at 2 MHz, one side (ohm) | report | 800 | 787 | 1244 | 482 | 909 | transistors |
| S11, 2.40 to 2.48 GHz (dB) | <= -9 | -27.8 | -24.2 | -20.7 | -19.5 | -29.1 | transistors |
| Image rejection after trim, whole baseband (dB) | >= 10; >= 30 (project row) | 41.8 | 41.9 | 40.9 | 41.1 | 41.1 | transistors |
| Image rejection of the first stage alone (dB) | report | 14.0 | 13.9 | 13.6 | 13.7 | 13.8 | transistors |
| Image rejection of the second-order stage alone (dB) | >= 25 (project row) | 27.8 | 28.0 | 27.4 | 27.4 | 27.2 | transistors |
| Trim code picked | | 4 | 3 | 1 | 7 | 5 | transistors |
| Trimmed centre, whole baseband (MHz) | 1.8 to 2.2 | 1.94 | 1.96 | 2.01 | 2.14 | 2.01 | transistors |
| Trimmed centre, first stage (MHz) | report | 1.93 | 1.98 | 1.96 | 2.17 | 1.96 | transistors |
| Untrimmed centre, code 4 (MHz) | report | 1.94 | 1.79 | 1.54 | 2.54 | 2.14 | transistors |
| Ripple of the wanted response, 1.5 to 2.5 MHz (dB) | report | 2.41 | 2.53 | 3.14 | 3.57 | 3.50 | transistors |
| Switched capacitance at the RF node (fF) | <= 100 (project row) | 94.9 | 91.8 | 94.8 | 88.3 | 89.8 | transistors |
| I/Q common-mode loop gain, first stage (dB) | <= -10 | -23.3 | -24.6 | -20.4 | -26.3 | -21.6 | transistors |
| I/Q common-mode loop gain, second-order stage (dB) | <= -10 (project row) | -20.1 | -22.7 | -18.6 | -22.6 | -17.2 | transistors |
| Q against I at the TIA inputs (deg) | 80 to 100 | 90.0 | 89.7 | 89.4 | 90.4 | 89.8 | transistors |
| Supply power (mW) | <= 2.8 at tt | 2.22 | | | | | transistors |
| LNTA level loop overshoot (%) | <= 20 | 0.0 | 0.0 | 0.0 | 0.4 | 0.0 | transistors |
| TIA boost loop overshoot (%) | <= 20 | 7.2 | 8.2 | 3.8 | 10.8 | 5.7 | transistors |
| TIA bias loop overshoot (%) | <= 20 | 0.2 | 1.3 | 2.5 | 0.5 | 0.7 | transistors |
| Stage first-node CM loop overshoot (%) | <= 20 (project row) | 8.3 | 8.2 | 5.6 | 12.7 | 9.1 | transistors |
| Stage output-node CM loop overshoot (%) | <= 20 (project row) | 14.0 | 11.6 | 15.2 | 12.5 | 17.8 | transistors |
| Start-up (us) | <= 20 | 4.3 | 5.7 | 6.3 | 2.9 | 3.4 | transistors |
| Smallest margin beyond saturation (V) | >= 0.1 (project row) | **-0.046** | **-0.057** | **-0.084** | **-0.017** | **-0.070** | transistors |
| Model against transistor gain (dB) | <= 1 | 0.64 | 0.47 | 0.83 | 0.35 | 0.69 | model and transistors |
| Out-of-band IIP3, tones 100 and 198 MHz from the LO (dBm) | >= -12 (stretch) | -7.1 | -8.2 | -7.9 | -9.9 | -6.1 | model |
| Image rejection after trim, model, whole baseband (dB) | >= 10 and >= 30 (project rows) | 42.0 | 42.2 | 41.3 | 41.4 | 41.3 | model |

"Transistors" is the extracted baseband with the other blocks as schematics. The LNTA's common-gate
sources are fed by source-degenerated current sources, and its level loop trims the PMOS feed
(doc/noise.md). The level loop's step response is monotonic at four corners and overshoots by
0.4 % at ff_cold. The TIA bias loop takes three common-mode steps of 0.2 uA with 1 ns edges at the
code that the trim search picks: into the I TIA's inputs and into all four TIA inputs, read at
each TIA's actuator (cmfb), and into the shared vref, read at the first stage's I and Q output
common modes. The worst of the five reads is 0.2 to 2.5 % (ss_hot worst, the four-input step;
`signoff sim signoff/hayrick_front.toml stability` at each corner on af3255f). The loop's
compensation is CM in series with a 61 kohm rppd (doc/failures.md).

The 20-sample mismatch runs at tt give a worst image rejection of 32.0 dB for the whole baseband
(sample 6; at least 25 dB, a project row). There the image's leak into the wanted sequence, which
the trim bench prints, lies 32.5 dB below the wanted response, against 65 dB or more at the
nominal corners, so the leak sets the worst sample. The worst first-stage I/Q amplitude imbalance
is 0.37 dB, in the same sample (at most 1 dB, a project row; 2.5 dB before the TIAs' bias chains
were joined), and the worst common-mode loop gains are -21.4 dB for the first stage and -19.9 dB
for the second-order stage. The chain bench also prints the RF-to-TIA conversion (1.10 mS at tt,
0.81 mS at ss_hot), the transimpedance at 2 MHz to the IP's outputs (347 kohm at tt) and the
largest switch VGS of the run (1.11 V at tt, 1.23 V at ff_cold). The gain that the noise bench's
two runs imply lies 0.3 to 0.9 dB above chain's, because its held-on switch converts a little
more of the RF current than the switching mixer does (doc/failures.md). The noise figure holds at every corner, and tt meets
the 7.5 dB stretch. Figures in bold miss their limit and stand in `signoff/pending` with their
reasons. The margin row misses in the LNTA stack, which cannot give two current-source feeds and
four stack devices 0.1 V each in 1.08 V, and in the lo_bias generator (doc/failures.md). Every
baseband and second-order stage device keeps 0.1 V or more.

The second-order stage lowered the first stage's own image rejection from 15.6 to 14.0 dB and the
transimpedance at 2 MHz from 422 to 348 kohm at tt, because its input bias resistors load the
first stage's output through the coupling capacitors (doc/failures.md). Supply power rose from
1.87 to 2.22 mW at tt, of which the stage draws about 0.34 mW. In-band compression is a make
target outside CI (`make compression`). At tt it found the chain's conversion at the 20 MHz test IF 1 dB down at -42.7 dBm at the source, and the
whole baseband at 2 MHz 1 dB down at -53.5 dBm (1.48 uA of i_d), where the first stage's
differential amplitude is 0.48 V, below the second-order stage's own 1 dB input amplitude of
0.57 V. That run was made on commit 85a726a, whose stage lacked the last 0.18 pF per node.

The model bench (`hayrick.model`) runs, at each corner, the C_rf probe, the trim search, a fit of a
first-order complex pole to each code's transimpedance at the first stage's outputs and of two
complex poles and a gain to the second-order stage's response between its inputs and outputs (both
from the search's runs), the noise bench's circuit at one RF point (the wanted channel) and one IF
point (2 MHz), the LNTA at RF (gain around the LO and compression at 100 MHz from it), and a
two-tone run of the first stage at 100 and 198 MHz. It writes the model's parameters, runs the
model in both simulators (which must print the same figures), and runs the chain's own transient at
the picked code beside those block runs, since it needs only the code. Z_T at 2 MHz comes, as in
the chain bench, from the search's sweep of that code. Where the search finds no centre, there is
no wanted channel, so the bench makes neither the two-tone run nor the chain and leaves the gain
error and the IIP3 unmeasured. The model's gain lies within 0.83 dB of the transistors' at every
corner. The model's records (the image-rejection sweep of every code, whole baseband and first
stage, and the two-tone records at every corner) are in `records/`, and the datasheet is
doc/datasheet.md.

The model's image rejection also has a short bench of its own, `python3 -m hayrick.model total
benches/trim.sp`. It runs the C_rf probe, the trim search and the fits alone, and then the model's
two tones at +-2 MHz in both simulators. It prints the picked code, the whole baseband's
`image_rejection_db` and the first stage's `first_image_rejection_db`. The LNTA, mixer, TIA and
noise parameters that it does not measure are set to placeholders, which it lists, because the
linear model's image rejection does not depend on them.

The drawn baseband is 352 x 369 um (doc/baseband_layout.png). Its I and Q TIAs share one bias
chain, drawn on the centre bus between them. `signoff run signoff/baseband.toml` (kind analog)
holds its DRC, its LVS and the common-mode loop gain on Magic's extraction as it is, and ends
SIGNOFF PASS. The crossing corners in doc/crossings.md were run on the design before the
second-order stage and have not been rerun.

Five planted faults guard the built parts. `lnta_ota_inputs_swapped` exchanges the taps at the
input pair of the LNTA level loop's OTA, which latches the loop and fails the start-up row at
every corner. `iq_polarity` wires the I/Q cross-coupling of the complex load with the wrong
polarity, in the schematic and in the drawn quad alike, so the first stage's pole turns the other
way. Behind the second-order stage the whole baseband then still rejects the image by 10 to
20 dB, so the fault fails `total_image_rejection` (30 dB) on the transistors and, as
`iq_polarity_model`, the model's own total on the short `model_total` bench.
`stage_iq_polarity` exchanges the gates of one of the second-order stage's cross-coupled pairs,
which fails `total_image_rejection`. `missing_via` drops a via on a gate of the cross-coupled
quad, which fails LVS of the drawn baseband.

## Using it

The sign-off tool `signoff` is needed, with ngspice, xschem, Magic, KLayout, netgen and the
ihp-sg13g2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the schematics, draws the baseband and extracts it, builds the model in Icarus and Verilator |
| `make chain` | Runs the whole chain at the typical corner |
| `make test` | Runs the unit tests, then `signoff run` on signoff/baseband.toml and signoff/hayrick_front.toml, whole |
| `make records` | Runs the model bench at every corner and writes the model's records to `records/` (outside CI) |
| `make plots` | Runs s11, noise and trim at every corner and writes the datasheet's curves to `doc/` (outside CI) |
| `make layout-plot` | Writes doc/baseband_layout.png from the drawn baseband |
| `make crossings` | Runs every bench at the crossing corners of crossings/crossings.toml (outside CI) |
| `make budget` | Prints where the LNTA's RF current goes at 2.442 GHz and the chain's i_d, at CORNER (default tt), from budget/budget.toml and a chain run or the one that CHAIN names (outside CI) |
| `make compression` | Runs the whole chain at tt at rising source levels at the 20 MHz test IF, and the baseband with the second-order stage at 2 MHz, and prints the 1 dB compression points, the first stage's swing there and the stage's input range (outside CI) |

`.ci/run` installs the Python packages of `requirements.txt`, runs `make test` and prints
`signoff/pending`. In a fresh clone of commit 22a35e5 with an empty HOME and nothing else running,
`.ci/run` took 13.8 minutes of wall time and 87 CPU minutes on 8 cores (11.0 minutes for the rows
of signoff/hayrick_front.toml, 1.2 for its four faults, under one minute for
signoff/baseband.toml), ended with exit 0 (SIGNOFF PASS for signoff/baseband.toml, SIGNOFF OPEN
for signoff/hayrick_front.toml) and gave every figure of the tables above. A clone of 8b9f171,
whose circuits differ only in the TIA's sense mirrors and whose benches only in the stability
bench (which now runs a trim search as well), took
32.6 minutes and 184 CPU minutes in an earlier session, with its first 8 minutes shared with other
simulations. The CPU time of the same work therefore differs about twofold between those two
runs, and the 30-minute aim holds on the machine as measured now. signoff starts the runs in the
order of the rows, so the model bench, whose chain transient is the longest run, starts behind
the mismatch samples and the loop benches.

The chain transient stays at `tran 5p 110n` with the configuration's reltol=1e-4, and runs on
ngspice's KLU solver. The second-order stage's 179 devices made it take 12.1 CPU minutes at tt
with the default sparse solver. We ran the chain deck that `signoff sim
signoff/hayrick_front.toml chain --corner tt` writes (commit dd6b58a's circuits, code 4) with
`ngspice -b`, once as written and once with `klu` added to its options, both on a machine shared
with other simulations.

| Solver | CPU time | conversion_ms | iq_phase_deg | supply_mw |
|---|---|---|---|---|
| sparse (default) | 12 min 5 s | 1.10288 | 88.818 | 2.21795 |
| KLU | 8 min 17 s | 1.10757 | 88.945 | 2.21795 |

KLU moved the conversion by 0.43 % and the phase by 0.13 degree, within the 0.5 % and 0.5 degree
that an earlier comparison of time steps and tolerances set, so it was taken. That comparison, on
commit c97e649 without the stage, kept `tran 5p` and reltol=1e-4, because every faster setting
moved the I/Q phase by more than 0.5 degree and reltol=1e-3 moved the conversion by 6.7 %. KLU
breaks `.noise`, so it is set in the chain deck alone.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | in | Antenna input at the pad, matched to 50 ohm with the bond wire |
| lo_0, lo_90, lo_180, lo_270 | in | LO phases, 0 to vdd, 25 % duty, AC-coupled inside |
| trim0, trim1, trim2 | in | Trim word of the complex load and the second-order stage, static CMOS levels |
| iref | in | 10 uA reference current, from a source with 1 Mohm from iref to vss |
| out_ip, out_in, out_qp, out_qn | out | Differential I and Q at the IF from the second-order stage, for a 0.2 pF load |
| vdd, vss | supply | 1.08 to 1.32 V |

The wanted channel lies 2 MHz above the LO. lo_0, lo_90, lo_180 and lo_270 switch the RF node into
the TIA inputs of I+, Q+, I- and Q-, so Q leads I by 90 degrees for the wanted channel.

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells and their symbols: lnta, mixer, tia, cgm_load, complex_biquad (the second-order stage), bias |
| `model/` | Real-number SystemVerilog model: lnta, mixer, tia, complex_load, complex_biquad (the second-order stage), receiver and its bench |
| `records/` | The model's image-rejection sweeps and two-tone records per corner, generated by `make records` |
| `netlist/` | Hand-written levels above them: baseband, hayrick_front |
| `benches/` | ngspice testbenches, one per bench of the locked limits, the RF current budget, and their shared sources |
| `layout/` | Magic script of the baseband layout and its plot |
| `hayrick/` | Trim-code search, NF-combining script, chain gain, C_rf ring, decks run at the picked code (stability), model parameters and runner, records, noise contributors, saturation margins, finger merge, RF current budget, in-band compression |
| `tests/` | Unit tests; `tests/cases/` holds their inputs, written by `tests/cases/make_cases.py` except the hand-written ngspice decks and the model's hand-typed `model_known.params`; `tests/faults/` the planted faults |
| `signoff/` | Sign-off configurations, the locked limits and the open items |
| `crossings/` | Configuration of the crossing corners, kept out of sign-off |
| `budget/` | Configuration of the RF current budget (make budget), kept out of sign-off |
| `compression/` | Configuration of the in-band compression run (make compression), kept out of sign-off |
| `doc/` | Datasheet and its plots (generated by `make plots` and `make layout-plot`), design review, design failures, noise tables, crossings |
