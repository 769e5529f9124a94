# Power-down and inputs off their values

WRAC is specified with `en` high, `vcm` at 0.9 V, a pixel inside full scale and a quiet supply. This note records what the channel does when one of these is not true. The figures below are behaviour as measured, not limits of the specification, so no row judges them. Three benches produce them, each built on the shared channel bench with its pixel, phase drivers, `vcm` network and ADC load:

| Bench | Deck | Transient |
|---|---|---|
| `powerdown` | benches/powerdown.spice | one run of 800 ns |
| `overrange` | benches/overrange.spice | one run of 800 ns |
| `supply_vcm` | benches/supply_vcm.spice | five runs of 400 ns (nominal, two `vcm` levels, two supply steps) |

Every figure comes from `signoff sim signoff/wrac.toml BENCH --corner CORNER --out build/sim/BENCH_CORNER -j 1 --samples 0` at commit 25e0f79, at tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). The OTA core (`wrac_cmff`, `wrac_out`) ran as its extracted layout with capacitance only, and the sampler and bias tree ran as schematics. All runs are at gain 2 with the pixel reset at 1.4 V and no mismatch.

The decks have since moved their measurements into benches/measure.tcl. The tt figures were run again after that move and are unchanged at the precision of the results table below. ss_hot and ff_hot were not run again.

## Power-down

With `en` low and the phases still running, the channel draws 6 to 12 uA from `vdd`. Every bias branch is off, so we take this to be the switching current of the sampler's phase inverters. The bench reference keeps drawing its own two 10 uA branches, which the bench measures and takes off the supply current.

The outputs are not driven while off. They sit at 1.30 V (ss_hot) to 1.56 V (ff_hot), and the phases move them by 180 to 280 mV peak to peak, so samples taken while off carry no information. The OTA inputs float near `vdd` on their small pull-ups. In the tt waveform, the CF output plates move from `vcm` to the undriven outputs at every `p_amp` edge and lift the inputs above `vdd`. At ff_hot they reach 2.36 V and at tt 2.14 V. The reset switches have their gates at 0 V in `p_amp`, so that voltage stands across their gate oxide, above the 1.98 V for which the devices are rated. This is an open problem of the power-down scheme. The timing generator could hold the phases low while `en` is low, or the OTA inputs could be held harder, but neither was tried.

`en` rises 1 ns into a cycle in the bench. The first conversion after that is wrong by 2.0 %FS at tt and by 31 %FS at ss_hot, and right at ff_hot. The start-up row of the sign-off results gives 110 to 176 ns from `en` to a settled operating point, while the reset phase of that first conversion ends 96 ns after `en`. The second conversion is right at every corner run, within 0.55 %FS. The first conversion after `en` rises must therefore be discarded, and the first correct output comes at the ADC edge of the second one, 395 ns after `en` rises.

## `vcm` off 0.9 V

The specification gives no tolerance for `vcm`, so we ran 0.85 V and 0.95 V, 50 mV on either side. The output common mode moves by 47 to 48 mV for the 50 mV of `vcm`. The full-scale differential output moves by less than 0.6 mV against the nominal run. Note that with `vcm` at 0.95 V the output common mode is 81 mV above 0.9 V at ff_hot, while it is still within 31 mV of `vcm` itself.

## Over-range pixel

A floating-diffusion step of 0.7 V, where 0.45 V is full scale, drives the column down to 0.25 to 0.33 V, below its 0.35 V range, and asks for about 1.64 V at the output. At ss_hot the output clips at 1.52 V, with `outp` at the 1.62 V supply. At tt and ff_hot the output stays about 10 mV (0.6%) below the ideal value, with `outp` at 1.73 V and 1.77 V and `outn` at 0.11 V and 0.13 V.

The overload leaves little memory. The next full-scale conversion has an error that differs from that of the same conversion before the overload by at most 1.0 mV (0.1 %FS, ss_hot). The bench pixel itself settles a few mV differently after the overload, so the bench compares each conversion's error against gain 2 times its own column CDS rather than the outputs.

## Supply step

`vdd` steps by -100 mV with a 1 ns edge, once 60 ns into a full-scale cycle (the reset level is held on CR and CS is sampling the signal) and once 149 ns into it (the middle of the amplify phase). The phase drivers and the ADC switches ride on `vdd` and step with it. At ss_hot the supply then lands at 1.52 V, below its range. The differential output at the ADC edge moves by at most 0.9 mV against the same run without the step.

The `supply_vcm` figures are close to the bench's numerical resolution. We ran ngspice on a copy of the deck that `signoff sim` wrote for each corner, with `vcm` moved by only 1 uV and a 1 uV supply step. The outputs then moved by up to 0.20 mV at tt, 0.01 mV at ss_hot and 0.07 mV at ff_hot. Figures smaller than these are not resolved.

## Results

| Case | Condition | Figure | tt | ss_hot | ff_hot |
|---|---|---|---|---|---|
| power-down | `en` low, phases running | supply current of the channel, uA (`off_supply_ua`) | 7.2 | 6.0 | 11.6 |
| | | `outp`, `outn` mean, V (`off_outp_v`, `off_outn_v`) | 1.455, 1.456 | 1.298, 1.300 | 1.563, 1.565 |
| | | output ripple, mV peak to peak (`off_out_ripple_mv`) | 219 | 177 | 284 |
| | | highest OTA input, V (`off_input_max_v`) | 2.14 | 1.85 | 2.36 |
| | `en` rises 1 ns into a cycle | first conversion error, %FS (`first_err_pct_fs`) | 2.02 | 31.5 | 0.46 |
| | | second conversion error, %FS (`second_err_pct_fs`) | 0.43 | 0.49 | 0.55 |
| | | `en` to the first edge within 2 %FS, ns (`wake_ns`) | 395 | 395 | 195 |
| `vcm` | nominal, 0.9 V | full-scale output, V (`nominal_out_v`) | 1.0177 | 1.0158 | 1.0123 |
| | | output common mode, V (`nominal_cm_v`) | 0.910 | 0.904 | 0.934 |
| | 0.85 V | full-scale output against nominal, mV (`vcm_low_fs_mv`) | -0.36 | -0.47 | -0.58 |
| | | output common mode, V (`vcm_low_cm_v`) | 0.862 | 0.857 | 0.887 |
| | 0.95 V | full-scale output against nominal, mV (`vcm_high_fs_mv`) | +0.14 | +0.48 | +0.23 |
| | | output common mode, V (`vcm_high_cm_v`) | 0.958 | 0.951 | 0.981 |
| over-range | FD step 0.7 V | ideal output, V (`over_ideal_v`) | 1.633 | 1.642 | 1.647 |
| | | output, V (`over_out_v`) | 1.623 | 1.522 | 1.637 |
| | | `outp`, `outn`, V (`over_outp_v`, `over_outn_v`) | 1.729, 0.106 | 1.619, 0.098 | 1.769, 0.132 |
| | | column signal level, V (`col_signal_over`) | 0.267 | 0.251 | 0.329 |
| | next full-scale conversion | error, %FS (`after_err_pct_fs`) | 0.46 | 0.62 | 0.54 |
| | | change of error against before the overload, mV (`memory_mv`) | +0.37 | +0.98 | +0.34 |
| supply step | -100 mV at 60 ns, sampling | output against no step, mV (`step_sample_mv`) | -0.02 | -0.90 | +0.21 |
| | -100 mV at 149 ns, amplify | output against no step, mV (`step_amp_mv`) | -0.26 | -0.36 | -0.35 |

The benches took 27 to 30 s (`powerdown`, `overrange`) and 60 to 63 s (`supply_vcm`) of CPU at each corner, one thread, including the netlisting by `signoff sim`.

## Not run

- the corners ss_cold and ff_cold, which a whole sign-off run includes but which were not run here
- gains 1 and 0.5, the 10 MS/s timing, and pixel reset levels other than 1.4 V
- mismatch samples
- the sampler and the bias tree as layout, since they are not drawn yet
- `en` falling during a conversion, a rising supply step, a step on `vpix`, and `vcm` beyond 50 mV from 0.9 V
- a fix for the gate voltage of the reset switches in power-down
