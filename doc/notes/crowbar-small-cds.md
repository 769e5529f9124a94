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

The `cds_small` bench runs the channel testbench for 19 cycles. Cycle 0 settles the start-up, and every following group of three cycles holds one gain and one floating-diffusion reset level:

| Cycles | Gain | FD reset |
|---|---|---|
| 1 to 3 | 2 | 1.2 V |
| 4 to 6 | 2 | 1.6 V |
| 7 to 9 | 1 | 1.2 V |
| 10 to 12 | 1 | 1.6 V |
| 13 to 15 | 0.5 | 1.2 V |
| 16 to 18 | 0.5 | 1.6 V |

The reset levels are the ends of the `cmsweep` sweep. In each group the pixel gives a full-scale signal (0.45 V below reset at the floating diffusion), then a dark cycle, then a 4 mV step. The input is the column CDS (`col` at 39.5 ns minus `col` at 79.5 ns) and the output is `vd` at 196 ns. The small step is read against the dark cycle before it, so the offset cancels:

- `small_err_pct` = ((out_small - out_dark) / (G (in_small - in_dark)) - 1) x 100
- `fs_err_pct` = |out_full - G in_full| x 100, in %FS of the 1 V differential full scale

Each is printed once per group, and both rows hold at every corner.

| Row | Figure | Bound |
|---|---|---|
| `small_cds` | `cds_small.small_err_pct` | -2% to +2% |
| `small_cds_fullscale` | `cds_small.fs_err_pct` | 2 %FS |

A small CDS is read through the same capacitor ratio as a large one, so its gain may differ from the `gain_error` row's ±1% only by the sampler's nonlinearity near zero. The main term is the column switch's channel charge, which depends on the column level. At a few millivolts its slope counts rather than its average, and the dummies are sized on the average, so we allow another 1% for it. The full-scale row takes the `function` row's 2 %FS.

The bench runs at `reltol=1e-5`. At `1e-4` the same deck moved the gain-2 figures at the 1.2 V reset by up to 1.7 points (tt: -5.41% against -3.72%) and the gain-0.5 figure at ss_hot by 2.2 points (+2.35% against +0.15%), and the column step varied from 2.14 to 4.53 mV, so that setting cannot resolve the bound. The output step at gain 0.5 is about 2 mV, and 2% of it is 40 uV. A setting finer than `1e-5` was not run. One corner takes 11 to 13 minutes on one thread.

## Results on today's sampler

All figures below come from `signoff sim signoff/wrac.toml cds_small --corner C --out build/sim/cds_C -j 1 --samples 0`, with the extracted OTA core (`wrac_cmff`, `wrac_out`) and the schematic sampler and bias. The column step of the small CDS was 3.30 to 4.05 mV in every case. ff_cold was not run.

Small-CDS error, % (row bound ±2%):

| Gain | FD reset | tt | ff_hot | ss_hot | ss_cold |
|---|---|---|---|---|---|
| 2 | 1.2 V | -3.72 | -3.14 | -6.09 | -5.73 |
| 2 | 1.6 V | -13.81 | -77.44 | -53.12 | -5.41 |
| 1 | 1.2 V | -0.98 | -1.06 | -1.86 | -1.15 |
| 1 | 1.6 V | -6.85 | -57.41 | -45.32 | -2.82 |
| 0.5 | 1.2 V | +0.34 | -0.31 | +0.15 | +1.07 |
| 0.5 | 1.6 V | -7.23 | -29.00 | -51.06 | -3.04 |

Full-scale error, %FS (row bound 2 %FS):

| Gain | FD reset | tt | ff_hot | ss_hot | ss_cold |
|---|---|---|---|---|---|
| 2 | 1.2 V | 0.71 | 0.43 | 0.64 | 1.66 |
| 2 | 1.6 V | 0.42 | 0.79 | 0.11 | 0.28 |
| 1 | 1.2 V | 0.51 | 0.39 | 0.31 | 1.27 |
| 1 | 1.6 V | 0.34 | 0.51 | 0.24 | 0.08 |
| 0.5 | 1.2 V | 0.40 | 0.27 | 0.18 | 0.98 |
| 0.5 | 1.6 V | 0.24 | 0.25 | 0.21 | 0.00 |

`small_cds` misses at all four corners, by up to -77.44% (ff_hot, gain 2, 1.6 V reset). At the 1.6 V reset it misses at every gain and corner. At the 1.2 V reset it misses at gain 2 at all four corners (-3.14% to -6.09%). `small_cds_fullscale` is met at the four corners run, by 1.66 %FS at worst (ss_cold, gain 2, 1.2 V reset).

## What is open

No change to the sampler was tried here. The crowbar must conduct over the whole bottom-node range at every corner, up to about 1.6 V at ff_hot, and the `small_cds` row stays in the pending list until it does.
