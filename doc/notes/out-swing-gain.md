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

The loss follows the drivers, not the loads. A longer load raises the gain at mid-swing and at full scale alike, because the high-side load is near triode at full scale whatever its length. A longer driver keeps the low-side driver's output conductance down at 0.4 V. Its gate adds to `o1`, which lowers the output pole, and a larger RZ moves the zero back onto that pole.

## Fix

The last attempt meets the row on the schematic and keeps the channel's rows that it was run against. It has to be drawn before it can replace the current stage 2, since `wrac_out` is simulated extracted.
