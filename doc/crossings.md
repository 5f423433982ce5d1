# Crossings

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
margins --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0`. Mismatch samples were not
run at the crossings. The startup figures come from a second run of the startup bench alone,
after its inner probes were moved to the cells' own instances (the first run could not read the
M5 gates of the extracted baseband).

## Results

| Row | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Conversion gain (dB) | >= 40 | 52.6 | 49.8 | 49.7 | 52.3 |
| Integrated NF (dB, estimate) | <= 9 | 6.57 | **9.53** | **10.12** | 6.35 |
| S11 (dB) | <= -9 | -21.3 | -24.4 | -22.3 | -19.1 |
| Image rejection (dB) | >= 10 | 15.4 | 15.4 | 15.5 | 15.3 |
| Trim code, trimmed centre (MHz) | 1.8 to 2.2 | 3, 2.05 | 4, 2.03 | 3, 2.04 | 4, 2.04 |
| Untrimmed centre (MHz) | report | 1.87 | 2.03 | 1.87 | 2.04 |
| C_rf (fF) | <= 100 | 96.5 | 92.8 | 90.4 | 99.3 |
| CM loop gain (dB) | <= -10 | -18.3 | -13.1 | -13.2 | -17.8 |
| Q against I (deg) | 80 to 100 | 90.0 | 89.6 | 89.5 | 90.1 |
| Supply power (mW) | report | 1.84 | 1.51 | 1.33 | 2.09 |
| Peak switch VGS (V) | report | 1.33 | 0.88 | 1.01 | 1.21 |
| LNTA level loop overshoot (%) | <= 20 | 0.0 | 0.0 | 0.0 | 0.0 |
| TIA boost loop overshoot (%) | <= 20 | 12.0 | 5.3 | 6.1 | 10.3 |
| TIA bias loop overshoot (%) | <= 20 | 0.8 | 0.7 | 0.8 | 0.7 |
| Start-up (us) | <= 20 | 6.1 | 4.5 | 5.2 | 5.5 |
| Smallest saturation margin (V) | >= 0.1 | **-0.082** | **-0.081** | **-0.101** | **-0.065** |

Every block works at every crossing. Two rows miss:

- The noise figure misses at ss_bcs (10.12 dB) and ff_hot_low (9.53 dB). Both are hot with the
  low supply, like ss_hot, where the row already misses after three recorded attempts, and the
  RF-to-TIA conversion at ss_bcs is lower still (0.63 mS per volt against 0.68 mS at ss_hot).
  These cases stand with the noise figure in signoff/pending.
- The saturation margin misses where it misses at the signed-off corners: the lo_bias enable M10,
  the LNTA stack (MN1 and MP1 down to -0.066 and -0.072 V at ss_bcs), and at ff_hot_low the bias
  devices M9, M12 and M11. At ff_hot_low six baseband devices fall to 0.096 to 0.099 V, the only
  place where a baseband device is short. These stand with the margin row in signoff/pending.

No block was mended for the crossings, so no row was added to the sign-off configuration.
