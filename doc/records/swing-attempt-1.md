# Swing attempt 1: longer stage-2 loads

The row `swing_gain_loss` of signoff/wrac_out.toml holds the stage-2 gain lost from mid-swing to full scale to at most 4 dB. The kept stage 2 loses 4.48 dB at ss_cold (extracted). The cause and every screen are in the note "Stage 2: gain lost at full-scale output swing at ss_cold".

## Change

Both loads (`xloadp`, `xloadn`) went from 360/0.5 to 720/1 in a scratch copy of circuits/wrac_out.spice, with nothing else changed. A second screen set them to 432/0.6.

## Commit

The copy was made of circuits/wrac_out.spice as committed at b9b0878 (drivers 64/0.5, detectors 4/0.5, loads 360/0.5, RZ at l = 2.75 um), unchanged up to commit f36431b, which records the figures in the note. The changed copy itself was not committed.

## Command

    signoff sim signoff/wrac_out.toml out_swing --corner ss_cold --schematic

and the same at `--corner tt` and `--corner ff_hot`.

## Figures

Stage 2 alone, on the schematic:

| Loads | ss_cold | tt | ff_hot |
|---|---|---|---|
| 360/0.5 (kept) | 4.50 dB | 2.45 dB | 2.14 dB |
| 720/1 | 4.34 dB | 2.21 dB | 1.78 dB |
| 432/0.6 | 4.60 dB | 2.57 dB | 2.30 dB |

The 720/1 loads raise the gain at mid-swing and at full scale alike (both by about 5 dB), so the loss stays above 4 dB. The high-side load is near triode at full scale whatever its length.
