# Swing attempt 2: longer drivers, drawn

The row `swing_gain_loss` of signoff/wrac_out.toml holds the stage-2 gain lost from mid-swing to full scale to at most 4 dB. This attempt met it and was drawn, and it was taken back because the channel's noise row then failed. The note "Stage 2: gain lost at full-scale output swing at ss_cold" gives the whole comparison.

## Change

In circuits/wrac_out.spice and layout/wrac_out.tcl:

| Device | Kept | Attempt |
|---|---|---|
| drivers `xdrvp`, `xdrvn` | 64/0.5, nf = 16 | 192/1.5, nf = 16 |
| detectors `xdetp`, `xdetn` | 4/0.5 | 12/1.5 |
| RZ `xrzp`, `xrzn` | l = 2.75 um | l = 4.5 um |

## Commit

b6db728 holds the attempt, drawn, with the planted Miller fault remade against it. 8f5e391 takes it back to the kept stage 2.

## Commands

    make layout
    signoff run signoff/wrac_out.toml
    signoff sim signoff/wrac.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2
    signoff sim signoff/wrac.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at temp=85 --samples 0 -j 2

The channel runs took the OTA core as its extracted layout and the sampler and the bias tree as schematics.

## Figures

| Figure | Kept stage 2 | Attempt | Limit |
|---|---|---|---|
| gain lost at full swing, ss_cold (extracted) | 4.48 dB | 3.74 dB | at most 4 dB |
| same at tt and ff_hot (extracted) | 2.45 and 2.14 dB | 2.10 and 2.01 dB | at most 4 dB |
| DRC and LVS of `wrac_out` | clean | clean | |
| channel noise at 85 C, ff | 339.5 uV | 384.5 uV | at most 350 uV |
| phase margin, worst corner | 58.2 deg (ff_hot) | 50.5 deg (ff_cold) | at least 50 deg |
| settling, worst corner | 68.7 ns (ss_hot) | 74.8 ns (ss_hot) | at most 80 ns |

The row is met and the noise row is missed by 34.5 uV. The driver gates add about nine times the gate area on `o1`, which lowers the second pole and raises the noise peaking in the reset phase.
