# Stage 2: gain lost at full-scale output swing at ss_cold

## What failed

The analog configuration of `wrac_out` holds the stage-2 differential gain at full scale (`outp` at 1.4 V and 0.4 V, output common mode 0.9 V) to within 4 dB of its mid-swing value. The gain budget aims at 60 dB of open-loop gain and accepts 56 dB at any corner and output swing, and stage 1 hardly swings, so the 4 dB all falls on stage 2. The bench `out_swing` feeds the loads from a copy of the stage-1 `x1` diode at 200 uA and holds the output common mode and difference with DC servos that are open in the ac run.

| Corner | Mid-swing gain | Full-scale gain | Loss | Netlist |
|---|---|---|---|---|
| tt | 35.40 dB | 33.14 dB | 2.26 dB | extracted |
| ff_hot | 34.75 dB | 32.77 dB | 1.98 dB | extracted |
| ss_cold | 35.63 dB | 31.59 dB | 4.04 dB | extracted |
| ss_cold | 35.61 dB | 31.55 dB | 4.06 dB | schematic |

The figures come from `signoff run signoff/wrac_out.toml` (extracted) and `signoff sim signoff/wrac_out.toml out_swing --corner ss_cold --schematic`. Extraction adds only capacitance, so the DC gain of the two netlists differs by 0.02 dB.

## Cause

At ss_cold the supply is 1.62 V, so a load on the high output keeps 0.22 V of source-drain voltage against a Vdsat of 0.124 V. Its output conductance rises from 43 uS at mid-swing to 116 uS. The driver on the low output keeps 0.40 V against a Vdsat of 0.132 V, and its conductance rises from 35 uS to 72 uS. Both devices are at L = 0.5 um. These values are from the operating point of the schematic at ss_cold, printed by a copy of the bench outside the repository.

## Fix

Not made yet. The sizes of the stage-2 loads and drivers are set with the common-mode loops, and a longer L for the loads (or a lower output common mode at the low supply) is the likely cure. The row stays unmet until then.
