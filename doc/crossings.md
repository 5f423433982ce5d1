# Crossings

The figures below were made on the design before the second-order stage and the joined TIA bias
chains, and `make crossings` has not been rerun since. The LNTA and mixer are unchanged by those
steps, and the bias cell only gained the stage's 10 uA output. The three loop rows are the
exception: they come from `signoff sim crossings/crossings.toml stability --corner
ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0` on commit af3255f (the second-order stage in
place and the bias loop's compensation with its 61 kohm lag), at the codes that the trim search
picks there (3, 5, 4 and 4). The bias loop row is the worst of its three common-mode steps: into
the I TIA's inputs and into all four TIA inputs, read at each cmfb, and into vref, read at the
first stage's output common modes.

Beyond the five signed-off corners, every bench was run once at the crossings that the
specification's ranges allow, on the extracted baseband with the LNTA, mixer and bias as
schematics:

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 85 C | bcs |
| ff_wcs | ff | 1.32 V | -40 C | wcs |

The corners are in crossings/crossings.toml, which includes the sign-off configuration, and the
run is

    make crossings

which calls `signoff sim crossings/crossings.toml chain s11 noise trim cmloop stability startup
margins --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0`. It was run once on the
design of commit f355a01 (the LNTA with current-source feeds, 9.5 um mixer switches), which no
later commit changes as a circuit. Mismatch samples were not run at the crossings. The noise bench
also runs at 1.08 V for the project row at ff_hot, which puts ff_hot_low and ss_bcs twice in the
log with the same figures.

## Results

| Row | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Conversion gain (dB) | >= 40 | 54.7 | 51.2 | 51.7 | 54.1 |
| Integrated NF (dB, estimate) | <= 9 | 5.67 | 8.16 | 8.52 | 5.66 |
| S11 (dB) | <= -9 | -20.2 | -22.7 | -19.7 | -17.9 |
| Image rejection (dB) | >= 10 | 15.4 | 15.4 | 15.5 | 15.3 |
| Trim code, trimmed centre (MHz) | 1.8 to 2.2 | 3, 2.05 | 4, 2.03 | 3, 2.04 | 4, 2.04 |
| Untrimmed centre (MHz) | report | 1.87 | 2.03 | 1.87 | 2.04 |
| C_rf (fF) | <= 100 | 94.5 | 95.8 | 86.7 | **107.7** |
| CM loop gain (dB) | <= -10 | -18.3 | -13.0 | -13.3 | -17.5 |
| Q against I (deg) | 80 to 100 | 88.9 | 89.6 | 89.4 | 89.3 |
| Supply power (mW) | report | 2.07 | 1.70 | 1.48 | 2.35 |
| Peak switch VGS (V) | report | 1.34 | 0.89 | 1.02 | 1.22 |
| RF-to-TIA conversion (mS per volt of EMF) | report | 1.349 | 0.850 | 0.799 | 1.393 |
| TIA input impedance at 2 MHz (ohm) | report | 611 | 1102 | 1293 | 521 |
| LNTA level loop overshoot (%) | <= 20 | 0.0 | 0.0 | 0.0 | 1.9 |
| TIA boost loop overshoot (%) | <= 20 | 10.8 | 4.3 | 4.3 | 9.9 |
| TIA bias loop overshoot (%) | <= 20 | 1.2 | 0.7 | 0.7 | 1.9 |
| Start-up (us) | <= 20 | 4.9 | 3.9 | 4.4 | 4.4 |
| Smallest saturation margin (V) | >= 0.1 | **0.004** | **-0.091** | **-0.097** | **-0.080** |

Every block works at every crossing, and the noise figure now holds at all four (it missed at
ss_bcs with 10.12 dB and at ff_hot_low with 9.53 dB before the feeds). Two rows miss:

- C_rf misses at ff_wcs (107.7 fF). Fast devices with wcs resistors put the NMOS cascode 0.08 V
  into triode, because its gate step above ngate is an rppd drop that grows with the resistors
  while the devices' gate drives shrink. Its output admittance then carries more of dn1's
  capacitance to out. A shorter step (27 to 37 kohm against 37) brought it to 97.5 to 100.6 fF in
  scratch runs, but put MN1 into triode at ss_bcs and raised NF there to 8.66 to 8.87 dB. A step
  that follows the devices rather than rppd is open, and the case stands in signoff/pending.
- The saturation margin misses where it misses at the signed-off corners: the LNTA stack and its
  cascode-bias sources (down to -0.097 V at ss_bcs), and at ff_hot_low the bias devices M9 and
  M12. Every baseband device keeps 0.1 V or more except at ff_hot_low, where six fall to 0.096 to
  0.099 V. These stand with the margin row in signoff/pending.

No block was mended for the crossings, so no row was added to the sign-off configuration.
