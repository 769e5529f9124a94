# Power-down: OTA inputs above the supply while the phases run

## What failed

The `powerdown` bench holds `en` low for two conversions while the phase drivers keep running, then raises it. With the channel off, the OTA inputs rose above `vdd` at every `p_amp` edge: 2.14 V at tt and 2.36 V at ff_hot (1.85 V at ss_hot). The reset switches have their gates at 0 V in `p_amp`, so that voltage stands across their gate oxide, above the 1.98 V for which the devices are rated. The figures are `off_input_max_v` from `signoff sim signoff/wrac.toml powerdown --corner C --samples 0`, with the OTA core extracted and the sampler and bias tree as schematics (doc/bad-inputs.md).

The same bench showed that the first conversion after `en` rises is wrong: 2.0 %FS at tt and 31.5 %FS at ss_hot (`first_err_pct_fs`). The second is within 0.55 %FS at every corner run.

## Cause

With `en` low the stage-2 drivers and loads are off, so the outputs are not driven and float near 1.5 V. The CF output plates move from `vcm` to the floating outputs at each `p_amp` edge, and the charge lands on the summing nodes, which only a small PMOS pull-up holds at `vdd`. The nodes rise until the junctions clamp them.

The first conversion fails because its reset phase ends 96 ns after `en` rises, while the bias and the common-mode loops need 110 to 176 ns to settle (the `startup` row).

## Fix

No circuit fix was tried. The sampler has no `en` pin to hold its switches open, and the OTA inputs would need a stronger hold that adds no load in normal operation. The datasheet instead requires the timing generator to hold every phase low while `en` is low, and to discard the first conversion after `en` rises. Both are kept as design review cases 27 and 28.
