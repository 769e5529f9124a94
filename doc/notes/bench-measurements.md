# Bench figures computed outside the decks

Every bench figure is now computed by benches/measure.tcl, which signoff runs after each deck as the bench's post script. The decks write their waveforms, AC ratios or point readings with `wrdata`, and the script prints the figures under the names that the decks printed before. tests/test_measure.tcl holds the known-answer tests of each procedure.

## Figures before and after

We ran each bench once at tt before and once after the move, with `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`. The channel benches ran with the extracted OTA core (`wrac_cmff`, `wrac_out`) and the schematic sampler and bias tree, and the block benches with their extracted block. `psrr` ran without its 20 mismatch samples.

| Bench | Figures compared | Result |
|---|---|---|
| `gain`, `psrr`, `noise`, `cmsweep`, `func`, `cds_small`, `stage1_gain` | every printed figure | identical to the last printed digit |
| `loop`, `cmloop`, `startup`, `gate_stress`, `settle` (`power_mw`), `settle_fast` | every printed figure | equal within the 7 significant digits of the old deck's `meas` results |
| `settle` (`settle_ns`) | one figure | 51.7828 ns before, 51.7855 ns after |
| `out_swing` (`a2_droop_db`) | two figures | 2.449453 dB before, 2.449491 dB after |

The two differences come from the old decks, not from the script:

- ngspice's `meas` returns its result rounded to 7 significant digits. The settle deck took the final value of the output that way (1.017687 V in place of 1.0176874 V) and set the 0.1% band from it. Near the band edge the error changes by only 14 uV in 0.1 ns, so the 0.4 uV of rounding moved the band crossing by 2.7 ps. With the final value rounded as `meas` rounds it, the script gives 51.78285 ns, the old figure.
- The output-swing deck carried the mid-swing gain through a string (`$&`), which keeps 6 significant digits (35.0028 dB in place of 35.0028385 dB). The droop therefore read 3.9e-5 dB low.

The intermediate `meas` results that the old decks printed under their own names (`vfinal`, `tsettled`, `pavg`, `unity_hz`, `unity_phase`, `isup_final`, `vc_final`, `t_vc`, `t_i`) are no longer printed. No row judges them. The point readings that the decks still take with `meas` (`reset_low`, `out`, `col_reset` and the like) are printed as before.

The planted Miller fault (tests/faults/miller_wrong_side.patch) was applied to a copy of the project, drawn and extracted, and the loop bench run at tt through the script: the phase margin reads -97.5 deg and the row misses, as it must. Three more runs went through the script: `loop` at the crossing corner ff_hot_lowsupply through crossings/crossings.toml (61.27 deg worst), `settle` at ss_hot (68.656 ns against 68.659 ns in the README's sign-off table) and `settle_fast` at ff_hot (46.338 ns against 46.339 ns). No other corner was run, and no whole sign-off run was made.

## Settling against the settled value

The settle decks run the full-scale step twice. The first run is the bench as it always was, and gives the power and the model bench's pin record. The second repeats it, stops 1 ns before the read instant (396 ns, or 197 ns in the 10 MS/s timing), holds every phase and pixel control at its level there, and runs on to 400 ns after the step. The script takes the settled value from the end of the held run, sets the 0.1% band around it, and gives the last crossing of that band in the held run. It fails the measurement when the two runs differ by more than a tenth of the band up to the read instant, or when the held output still moves by more than a tenth of the band over its last 100 ns.

We changed the rule because the old band was centred on the value at the read instant. In the 10 MS/s timing the output still moves there, so the band followed the output and the figure stayed inside the 47 ns window whatever the true settling was. The 5 MS/s figures changed little, because the output has stopped by 396 ns. tests/test_measure.tcl has a case with a 2% tail of 15 ns that the old rule read as 35.5 ns and that settles in 45.2 ns.

We ran both benches at the five corners with `signoff sim signoff/wrac.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` (and the same for `settle_fast`) at commit cb60d7a, after `make layout`, so the OTA core was its extracted layout and the sampler and the bias tree were schematics. The old figures are the old rule applied to the same normal runs.

| Corner | `settle`, old rule | `settle`, settled value | `settle_fast`, old rule | `settle_fast`, settled value |
|---|---|---|---|---|
| tt | 51.79 ns | 51.78 ns | 43.85 ns | 51.86 ns |
| ss_cold | 53.04 ns | 52.87 ns | 44.15 ns | 53.40 ns |
| ss_hot | 68.66 ns | 69.20 ns | 45.96 ns | 69.03 ns |
| ff_cold | 50.34 ns | 50.44 ns | 43.67 ns | 50.15 ns |
| ff_hot | 68.29 ns | 69.18 ns | 46.34 ns | 68.01 ns |

The `settle` row is still met (69.20 ns at ss_hot against 80 ns). The stretch row for 10 MS/s is now missed by 10 to 29 ns, where it read as missed by 3.7 to 6.3 ns before. At the 10 MS/s read instant the output still lies 1.6 to 11.7 mV short of its settled value.

Two points about the held run:

- ngspice logs the stop as "Too many iterations without convergence". The run then resumes and reaches its end, and the held record shows no step at the stop.
- At ff_hot the held output rises by about 10 uV in its last 100 ns, against a band of about 1 mV. The phases are held far longer than the channel ever holds them, so a slow leak at 85 C is expected there. The other corners move by under 0.1 uV.

## Power-down, over-range and supply benches

The three benches recorded in "Power-down and inputs off their values" (`powerdown`, `overrange`, `supply_vcm`) were the last to compute figures in the deck. They now take them from the script too, with their stimulus and run lengths unchanged. The power-down deck writes the outputs, the column, the OTA inputs, the supply current and the bench reference's branches. The over-range deck writes the outputs and the column, and the `vcm` and supply deck writes the differential and common-mode output of each of its five runs.

We ran each bench at tt before the move (commit 8b07a5e) and after it, with `signoff sim signoff/wrac.toml BENCH --corner tt --out build/sim/NAME -j 1 --samples 0`, the extracted OTA core and the schematic sampler and bias tree. All 49 figures keep their names and order. The other 34 (the point readings, the extremes, `off_ref_a` and `wake_ns`) are identical to the 7 significant digits that `meas` printed. These 15 changed:

| Bench | Figure | Before | After |
|---|---|---|---|
| `powerdown` | `off_isup_a` | 7.196834e-06 | 7.196837e-06 |
| | `off_supply_ua` | 7.196834 | 7.196837 |
| | `off_outp_v` | 1.454648 | 1.454650 |
| | `off_outn_v` | 1.456243 | 1.456245 |
| | `off_out_ripple_mv` | 218.582 | 218.5813 |
| | `first_err_pct_fs` | 2.0196 | 2.019677 |
| | `second_err_pct_fs` | 0.4321 | 0.431989 |
| `overrange` | `over_ideal_v` | 1.6328362 | 1.6328366 |
| | `before_err_pct_fs` | 0.49734 | 0.497267 |
| | `after_err_pct_fs` | 0.46074 | 0.460734 |
| | `memory_mv` | 0.366 | 0.365338 |
| `supply_vcm` | `vcm_low_fs_mv` | -0.363 | -0.363702 |
| | `vcm_high_fs_mv` | 0.142 | 0.141273 |
| | `step_sample_mv` | -0.016 | -0.016546 |
| | `step_amp_mv` | -0.263 | -0.263466 |

Several of these differ by more than the last printed digit. Both causes lie in the old decks:

- The eleven figures computed from other readings used `meas` results, which ngspice rounds to 7 significant digits. A difference of two outputs near 1 V was therefore quantized to 1 uV, which is 0.001 mV in `memory_mv` and the `supply_vcm` figures and 1e-4 %FS in the errors. With the script's readings rounded to 7 significant digits, the old formulas give every one of the eleven old figures exactly.
- The three means differ because `meas avg` left out the simulated point at 200 ns. Its results match, to all printed digits, a trapezoidal mean that starts at the next point (200.0059 ns) and is divided by the span it covers. Leaving out those 5.9 ps moves the means by 2 uV (outputs) and 3.5 pA (supply current). The script takes the whole window with both ends interpolated, as it does for the settle bench's power.

None of the changes shows at the precision of the results table in "Power-down and inputs off their values". Only tt was run again after the move, not ss_hot or ff_hot.

`wake_ns` is still left out when neither conversion after `en` rises is within 2 %FS, as in the old deck. The script then says so on its error output and prints the other figures, so a row that judged the wake-up time would find no figure and fail.
