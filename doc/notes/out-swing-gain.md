# Stage 2: gain lost at full-scale output swing at ss_cold

## What failed

The analog configuration of `wrac_out` holds the stage-2 differential gain at full scale (`outp` at 1.4 V and 0.4 V, output common mode 0.9 V) to within 4 dB of its mid-swing value. The gain budget aims at 60 dB of open-loop gain and accepts 56 dB at any corner and output swing, and stage 1 hardly swings, so the 4 dB all falls on stage 2. The bench `out_swing` feeds the loads from a copy of the stage-1 `x1` diode at 120 uA (480 uA a load, the driver current at tt) and holds the output common mode and difference with DC servos that are open in the ac run.

| Corner | Mid-swing gain | Full-scale gain | Loss | Netlist |
|---|---|---|---|---|
| tt | 35.00 dB | 32.55 dB | 2.45 dB | extracted |
| ff_hot | 34.34 dB | 32.19 dB | 2.14 dB | extracted |
| ss_cold | 35.21 dB | 30.73 dB | 4.48 dB | extracted |

The figures come from `signoff run signoff/wrac_out.toml --only spec`. At 400 uA a load, before the drivers were raised to 480 uA, the same bench gave 4.04 dB at ss_cold (extracted) and 4.06 dB (schematic), so the extra current cost 0.44 dB.

The stage-1 bench of `signoff/wrac_cmff.toml` gives 40.5 dB at ss_cold (37.8 dB at ff_hot, the lowest of its three corners), so at ss_cold the two stages together keep about 71 dB at full swing. The 4 dB row is kept as it was set, and stays unmet.

## Cause

At ss_cold the supply is 1.62 V, so a load on the high output keeps 0.22 V of source-drain voltage against a Vdsat of 0.124 V. Its output conductance rises from 43 uS at mid-swing to 116 uS. The driver on the low output keeps 0.40 V against a Vdsat of 0.132 V, and its conductance rises from 35 uS to 72 uS. Both devices are at L = 0.5 um. These values are from the operating point of the schematic at ss_cold, printed by a copy of the bench outside the repository.

## Attempts

Each attempt changed only circuits/wrac_out.spice in a scratch copy and ran `signoff sim signoff/wrac_out.toml out_swing --corner C --schematic`, so the figures below are schematic figures of stage 2 alone. The loop and settling figures come from `signoff sim signoff/wrac.toml BENCH --corner C --schematic --samples 0` on the same copy, with the whole channel as schematics.

| Attempt | Loss at ss_cold | tt | ff_hot | Other figures |
|---|---|---|---|---|
| as drawn (loads 360/0.5, drivers 64/0.5) | 4.50 dB | 2.45 dB | 2.14 dB | phase margin 61.5 deg at ff_hot |
| loads 432/0.6 | 4.60 dB | 2.57 dB | 2.30 dB | |
| loads 720/1 | 4.34 dB | 2.21 dB | 1.78 dB | both gains rise by 5 dB, the loss stays |
| loads 540/0.5 | 4.81 dB | 2.74 dB | 2.45 dB | the load current rises with W, since the loads mirror `x1` |
| loads 720/0.5 | 5.12 dB | 2.97 dB | 2.72 dB | as above |
| drivers 90/0.7 | 4.32 dB | 2.45 dB | 2.25 dB | |
| drivers 128/1, detectors 8/1 | 4.01 dB | 2.26 dB | 2.09 dB | |
| drivers 192/1.5, detectors 12/1.5 | 3.76 dB | 2.10 dB | 2.00 dB | phase margin 49.3 deg at ff_hot, under the 50 deg row |
| drivers 192/1.5, detectors 12/1.5, RZ l = 4.5 um | 3.76 dB | 2.10 dB | 2.00 dB | phase margin 57.4 deg at ff_hot and 74.7 deg at ss_hot, settling 71.8 ns at ss_hot and 65.0 ns at ff_hot, CM margins 98.9 deg at ff_hot |
| drivers 192/1.5, detectors 12/1.5, RZ l = 4.5 um, drawn (extracted) | 3.74 dB | 2.10 dB | 2.01 dB | DRC clean, LVS matches; in the channel, noise 384.5 uV at ff (85 C) against 350 uV, fails |
| drivers 153.6/1.2, detectors 9.6/1.2, RZ l = 2.75 um | 3.92 dB | not run | not run | noise 358.9 uV at ff_cold (85 C), fails; phase margin 54.4 deg at ff_hot |
| drivers 153.6/1.2, detectors 9.6/1.2, RZ l = 3.6 um | 3.92 dB | not run | not run | noise 364.5 uV at ff_cold (85 C), fails; phase margin 60.3 deg at ff_hot |

The drawn row is from `signoff run signoff/wrac_out.toml` on the extracted layout. Its channel figures come from `signoff sim signoff/wrac.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` after `make layout`, so the OTA core ran as its extracted layout and the sampler and the bias tree as schematics (noise with `--at temp=85`). The last two rows are schematic screens of the driver length, run like the earlier rows with `noise --corner ff_cold --at temp=85`, `loop --corner ff_cold,ff_hot` and `out_swing --corner ss_cold`. They were not drawn.

The loss follows the drivers, not the loads. A longer load raises the gain at mid-swing and at full scale alike, because the high-side load is near triode at full scale whatever its length. A longer driver keeps the low-side driver's output conductance down at 0.4 V. Its gate adds to `o1`, which lowers the output pole, and a larger RZ moves the zero back onto that pole.

## Noise with longer drivers

The drawn candidate meets the row and breaks the noise row. We ran every channel bench but `cds_small` on it at the five corners, and `psrr` at tt on 5 mismatch samples, and ran the same commands on the previous stage 2 for the "before" column. Both columns use the extracted core.

| Row | Before | After | Limit |
|---|---|---|---|
| noise, 85 C | 339.5 uV (ff_cold, ff_hot) | 384.5 uV (ff_cold, ff_hot) | at most 350 uV |
| noise at tt, 85 C | 319.8 uV | 361.8 uV | at most 350 uV |
| phase_margin | 58.2 deg (ff_hot) | 50.5 deg (ff_cold) | at least 50 deg |
| settle | 68.7 ns (ss_hot) | 74.8 ns (ss_hot) | at most 80 ns |
| power, tt | 4.21 mW | 4.27 mW | at most 4.5 mW |
| cm_stability | 98.2 deg (ff_hot) | 97.0 deg (ff_hot) | at least 45 deg |
| gain_error | -0.66% (ss_hot) | -0.66% (ss_hot) | within 1% |
| output_cm | 37.0 mV (ff_hot) | 35.7 mV (ff_hot) | at most 50 mV |
| fullscale_sweep | 0.65 %FS (ss_hot) | 0.66 %FS (ss_hot) | at most 2 %FS |
| function | 0.72 %FS (ss_hot) | 0.72 %FS (ss_hot) | at most 2 %FS |
| startup | 176 ns (ss_cold) | 184 ns (ss_cold) | at most 1000 ns |
| gate_stress | 1.83 V (ff_cold) | 1.83 V (ff_cold) | at most 1.98 V |
| model | 0.72 mV (ff_hot) | 0.91 mV (ss_hot) | at most 2 mV |
| psrr, 5 samples | 55.7 dB | 55.2 dB | at least 50 dB on 20 samples |
| dc_gain (stretch) | 72.1 dB (ss_hot) | 72.9 dB (ff_hot) | at least 60 dB |
| settle_10ms (stretch) | 46.3 ns (ff_hot) | 46.3 ns (ff_hot) | at most 40 ns |

The phase margin also fell at tt (73.5 to 55.6 deg) and ss_cold (86.3 to 52.0 deg), in the reset phase. The planted Miller fault, remade against the drawn candidate, applied with `patch -p1` and still failed the loop bench (-62.9 deg at ff_hot, extracted core).

The noise screen below is on the schematic at ff_cold, 85 C, and separates the drivers from RZ. The detectors are one driver finger in every row.

| Stage 2 | Held term | Amplify term | Noise | Phase margin, ff_hot |
|---|---|---|---|---|
| drivers 64/0.5, RZ l = 2.75 um (as drawn) | 189.6 uV | 245.1 uV | 340.3 uV | 61.5 deg |
| drivers 192/1.5, RZ l = 2.75 um | 224.9 uV | 258.9 uV | 370.7 uV | 49.3 deg |
| drivers 192/1.5, RZ l = 4.5 um | 237.6 uV | 272.7 uV | 388.1 uV | 57.3 deg |
| drivers 153.6/1.2, RZ l = 2.75 um | 210.3 uV | 254.6 uV | 358.9 uV | 54.4 deg |
| drivers 153.6/1.2, RZ l = 3.6 um | 212.4 uV | 260.7 uV | 364.5 uV | 60.3 deg |

Most of the rise comes with the drivers, before RZ changes. We read it as the gate area on `o1`: at the same W/L a longer driver has far more of it (288 um2 a side at 1.5 um against 32 um2 at 0.5 um), which lowers the second pole, so the margin and the noise peaking in `p_rst` both get worse. A larger RZ restores the margin but moves the zero down and the crossover up (148 MHz against 103 MHz in the reset phase at ff_cold), and the noise rises again. The noise row had 10 uV of margin at ff, so neither driver length that meets 4 dB leaves it met.

## Fix

None is kept. The drawn candidate is in the history at commit b6db728, and stage 2 is back to drivers 64/0.5, detectors 4/0.5 and RZ at l = 2.75 um. The row stays unmet, at 4.48 dB at ss_cold (extracted). A longer driver trades the swing loss against noise at the `o1` node, so a fix needs a way to hold the low-side driver's output conductance that adds no gate capacitance on `o1`.
