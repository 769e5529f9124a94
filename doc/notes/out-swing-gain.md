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

## Fix

Not made yet. The sizes of the stage-2 loads and drivers are set with the common-mode loops, and a longer L for the loads (or a lower output common mode at the low supply) is the likely cure. The row stays unmet until then.
