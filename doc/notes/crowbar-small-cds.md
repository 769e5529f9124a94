# Small CDS at the top of the reset sweep

In the amplify phase the crowbar (`xbar_n`, a 12/0.15 lvt NMOS with its gate on `p_amp`) joins the bottom nodes of CR and CS, and the charge that moves between them is what lands on CF. It therefore has to conduct at every level the bottom nodes can reach. Those levels are not the column levels. The bottoms follow the top plates when `p_top` moves them from `vcm` up to V*, so with the floating diffusion reset at 1.6 V they sit near 1.6 V at ff_hot.

## What failed

A full-scale CDS puts the two bottom nodes about 0.4 V apart, so the lower one gives the crowbar its gate overdrive and the full-scale rows hold. A CDS of a few millivolts leaves both bottoms near the top of the range, where the crowbar has almost no gate overdrive (gate at 1.98 V, bottoms at 1.58 to 1.66 V at ff_hot), and the small difference is only partly moved to CF by 196 ns. The `gain` bench (reset 1.4 V, 0.1 and 0.42 V steps) and the full-scale benches cannot see this.

We probed the bottom nodes in a copy of the `cds_small` run deck at ff_hot, gain 2, 1.6 V reset (extracted OTA core, `reltol=1e-5`). Only about a quarter of the bottom-node difference had crossed the crowbar at 196 ns:

| Cycle | Column CDS | `bot_r` at 99 ns | `bot_r - bot_s` at 99 ns | `bot_r - bot_s` at 196 ns | `vd` at 196 ns |
|---|---|---|---|---|---|
| dark | -3.25 mV | 1.579 V | -3.16 mV | -2.34 mV | -1.48 mV |
| 4 mV step | +0.56 mV | 1.579 V | +0.55 mV | +0.41 mV | +0.24 mV |

The output moved by 1.72 mV for a 3.81 mV column step, against 7.62 mV at gain 2, which is the -77.4% of the bench. Note that the dark cycle of the bench pixel already carries about -3.3 mV of column CDS, so the small step is read between about -3.3 mV and +0.6 mV.

## Bench and rows

The `cds_small` bench runs the channel testbench for 25 cycles. Cycle 0 settles the start-up, and every following group of four cycles holds one gain and one floating-diffusion reset level:

| Cycles | Gain | FD reset |
|---|---|---|
| 1 to 4 | 2 | 1.2 V |
| 5 to 8 | 2 | 1.6 V |
| 9 to 12 | 1 | 1.2 V |
| 13 to 16 | 1 | 1.6 V |
| 17 to 20 | 0.5 | 1.2 V |
| 21 to 24 | 0.5 | 1.6 V |

The reset levels are the ends of the `cmsweep` sweep. In each group the pixel gives a full-scale signal (0.45 V below reset at the floating diffusion), two dark cycles, then a 4 mV step. The input is the column CDS (`col` at 39.5 ns minus `col` at 79.5 ns) and the output is `vd` at 196 ns. The small step is read against the second dark cycle, so the offset cancels and both readings follow a dark cycle:

- `small_err_pct` = ((out_small - out_dark) / (G (in_small - in_dark)) - 1) x 100
- `fs_err_pct` = |out_full - G in_full| x 100, in %FS of the 1 V differential full scale

Each is printed once per group, and both rows hold at every corner.

| Row | Figure | Bound |
|---|---|---|
| `small_cds` | `cds_small.small_err_pct` | -2% to +2% |
| `small_cds_fullscale` | `cds_small.fs_err_pct` | 2 %FS |

A small CDS is read through the same capacitor ratio as a large one, so its gain may differ from the `gain_error` row's ±1% only by the sampler's nonlinearity near zero. The main term is the column switch's channel charge, whose slope with the column level counts at a few millivolts, so we allow another 1% for it. The full-scale row takes the `function` row's 2 %FS.

The bench runs at `reltol=1e-5`. At `1e-4` a first version of the deck moved the gain-2 figures by up to 1.7 points and the column step varied from 2.14 to 4.53 mV, so that setting cannot resolve the bound. The output step at gain 0.5 is about 2 mV, and 2% of it is 40 uV. A setting finer than `1e-5` was not run.

## The first bench read the lag as well

The first version of the bench ran three cycles a group (full scale, dark, small step) and read the step against the dark cycle just after the full-scale one. On the previous sampler it gave these small-CDS errors, in % (extracted OTA core, `signoff sim ... cds_small --corner C`):

| Gain | FD reset | tt | ff_hot | ss_hot | ss_cold |
|---|---|---|---|---|---|
| 2 | 1.2 V | -3.72 | -3.14 | -6.09 | -5.73 |
| 2 | 1.6 V | -13.81 | -77.44 | -53.12 | -5.41 |
| 1 | 1.2 V | -0.98 | -1.06 | -1.86 | -1.15 |
| 1 | 1.6 V | -6.85 | -57.41 | -45.32 | -2.82 |
| 0.5 | 1.2 V | +0.34 | -0.31 | +0.15 | +1.07 |
| 0.5 | 1.6 V | -7.23 | -29.00 | -51.06 | -3.04 |

The large errors at the 1.6 V reset are the crowbar's. On the bootstrapped sampler the same three-cycle deck still read -3.6% to -5.6% at tt and ff_hot and down to -13.4% at ss_cold, at both reset levels. The dark cycle carried part of the full-scale cycle before it (the lag that the `function` row bounds at 2 %FS, a few tenths of a millivolt here), while the small step followed a dark cycle, so the difference was read as a gain error of a few percent of a 7 mV output. With a second dark cycle in each group the same sampler reads -0.80% to +0.05% at tt and ss_cold.

## Fix

The crowbar is now a bootstrapped NMOS, boosted from `bot_s`, so it conducts over the whole bottom-node range (note "Bootstrapped column switch with the tops joined in reset"). The final figures come from the sign-off run named in the README:

| Corner | `small_cds`, % (bound ±2) | `small_cds_fullscale`, %FS (bound 2) |
|---|---|---|
| tt | -0.31 to +0.05 | at most 0.50 |
| ss_cold | -0.80 to -0.17 | at most 0.51 |
| ss_hot | -0.71 to -0.41 | at most 0.67 |
| ff_cold | -0.39 to +0.01 | at most 0.49 |
| ff_hot | -0.47 to -0.01 | at most 0.59 |

Both rows are met at every corner, gain and reset level.
