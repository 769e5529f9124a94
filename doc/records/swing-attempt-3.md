# Swing attempt 3: drivers at 1.2 um

The row `swing_gain_loss` of signoff/wrac_out.toml holds the stage-2 gain lost from mid-swing to full scale to at most 4 dB. After attempt 2 broke the noise row, this screen looked for a driver length between the kept 0.5 um and 1.5 um that meets both rows. The note "Stage 2: gain lost at full-scale output swing at ss_cold" gives the noise split of each case.

## Change

In a scratch copy of circuits/wrac_out.spice, drivers 153.6/1.2 (nf = 16), detectors 9.6/1.2, and RZ at l = 2.75 um in one case and l = 3.6 um in the other. The loads stayed at 360/0.5. The copy was not drawn.

## Commit

Recorded in the note at commit 8f5e391. The scratch copy was not committed, and its sizes above are the whole change against stage 2 at that commit.

## Commands

    signoff sim signoff/wrac_out.toml out_swing --corner ss_cold --schematic
    signoff sim signoff/wrac.toml noise --corner ff_cold --at temp=85 --schematic --samples 0
    signoff sim signoff/wrac.toml loop --corner ff_cold,ff_hot --schematic --samples 0

## Figures

All on the schematic:

| RZ | Loss at ss_cold | Noise, ff_cold at 85 C | Phase margin, ff_hot |
|---|---|---|---|
| l = 2.75 um | 3.92 dB | 358.9 uV | 54.4 deg |
| l = 3.6 um | 3.92 dB | 364.5 uV | 60.3 deg |
| limit | at most 4 dB | at most 350 uV | at least 50 deg |

Both meet the swing row by 0.08 dB and miss the noise row by 9 to 15 uV. The kept stage 2 reads 340.3 uV in the same noise screen, so no driver length that meets 4 dB leaves the noise row met.
