# Full-frame linearity record on the model

The record runs one frame of column values through the real-number model at each gain and at each corner's parameters, once with the model's noise off and once with it on. A frame is 65 conversions of the 5 MS/s timing. The column's reset level is 1.32 V, the top of its range, and the CDS input sweeps from dark to the smaller of 1 V of differential output and the 0.97 V that the column range allows (0.5 V at gain 2, 0.97 V at gains 1 and 0.5). Each output is read 96 ns after the amplify edge, where the ADC samples it.

A least-squares line is fitted to the output against the CDS input at each gain. The gain error is the fitted slope's departure from G, taken over the swept input and given in percent of the 1 V differential full scale. The INL is the largest distance of a conversion from the line, in the same unit. The offset is the line's intercept. The model's parameters come from the `model` bench at each corner (extracted OTA core, schematic sampler and bias), and the noise draw uses seed 1.

## Run

`tclsh model/frame.tcl build/signoff/wrac build/frame tt ss_cold ss_hot ff_cold ff_hot` with Icarus Verilog 13 (2 min 50 s), on the parameter files that the `model` bench wrote in the CI run of commit 6e5c415 (`signoff run signoff/wrac.toml`), the same runs that `make frame` would make with `signoff sim`. Each corner's parameters come from the channel at that corner's supply (1.62 V at ss_cold and ss_hot, 1.98 V at ff_cold and ff_hot). Every case is within the 2 %FS of the specification's function row, so the record has no failure to list.

## Results

| Corner | Noise | Gain | Gain error (%FS) | INL (%FS) | Offset (mV) | Within 2 %FS |
|---|---|---|---|---|---|---|
| tt | off | 2.0 | -0.217 | 0.0000 | -0.012 | yes |
| tt | off | 1.0 | -0.194 | 0.0000 | -0.006 | yes |
| tt | off | 0.5 | -0.093 | 0.0000 | -0.003 | yes |
| tt | on | 2.0 | -0.238 | 0.0933 | 0.046 | yes |
| tt | on | 1.0 | -0.193 | 0.0407 | -0.006 | yes |
| tt | on | 0.5 | -0.102 | 0.0449 | 0.060 | yes |
| ss_cold | off | 2.0 | -0.287 | 0.0000 | 0.108 | yes |
| ss_cold | off | 1.0 | -0.260 | 0.0000 | 0.054 | yes |
| ss_cold | off | 0.5 | -0.127 | 0.0000 | 0.027 | yes |
| ss_cold | on | 2.0 | -0.305 | 0.0801 | 0.157 | yes |
| ss_cold | on | 1.0 | -0.260 | 0.0336 | 0.054 | yes |
| ss_cold | on | 0.5 | -0.134 | 0.0356 | 0.077 | yes |
| ss_hot | off | 2.0 | -0.311 | 0.0000 | 0.064 | yes |
| ss_hot | off | 1.0 | -0.266 | 0.0000 | 0.032 | yes |
| ss_hot | off | 0.5 | -0.127 | 0.0000 | 0.016 | yes |
| ss_hot | on | 2.0 | -0.332 | 0.0914 | 0.120 | yes |
| ss_hot | on | 1.0 | -0.265 | 0.0398 | 0.032 | yes |
| ss_hot | on | 0.5 | -0.135 | 0.0439 | 0.078 | yes |
| ff_cold | off | 2.0 | -0.187 | 0.0000 | -0.073 | yes |
| ff_cold | off | 1.0 | -0.167 | 0.0000 | -0.036 | yes |
| ff_cold | off | 0.5 | -0.080 | 0.0000 | -0.018 | yes |
| ff_cold | on | 2.0 | -0.210 | 0.0980 | -0.012 | yes |
| ff_cold | on | 1.0 | -0.166 | 0.0429 | -0.037 | yes |
| ff_cold | on | 0.5 | -0.090 | 0.0477 | 0.049 | yes |
| ff_hot | off | 2.0 | -0.253 | 0.0000 | 0.015 | yes |
| ff_hot | off | 1.0 | -0.216 | 0.0000 | 0.007 | yes |
| ff_hot | off | 0.5 | -0.101 | 0.0000 | 0.004 | yes |
| ff_hot | on | 2.0 | -0.278 | 0.1091 | 0.082 | yes |
| ff_hot | on | 1.0 | -0.215 | 0.0480 | 0.007 | yes |
| ff_hot | on | 0.5 | -0.112 | 0.0535 | 0.079 | yes |

## Reading the record

- With the noise off the INL is zero to the fourth decimal at every corner. The model's transfer is linear by construction (the sampled charge, the finite loop gain and the supply coupling are all linear in the input), so this record measures the model's settling and noise, not the transistors' nonlinearity. That part is covered on transistors by the rows `function` and `fullscale_sweep` and by the gain bench's two input levels.
- The gain error is -0.08 to -0.33 %FS, with the largest at ss_hot and gain 2. It comes from the model's sampled-charge gain and its finite loop gain. The gain row on transistors reads -0.45% to -0.67% at gain 2, which would be -0.45 to -0.67 %FS at full scale. The two are taken between different levels. The gain bench takes its slope between 0.1 V and 0.42 V at the floating diffusion, and the model bench takes its sampled-charge gain between a dark and a half-scale cycle. That the two slopes differ shows that the transistors' error is not linear in the input, which the linear model does not carry. The model is held to the transistors at full scale only (the `model` row, at most 0.69 mV at 1 V in these runs), so its gain error between those levels is not checked against the transistors.
- With the noise on the INL grows to 0.03 to 0.11 %FS. That is about three times the output noise of one conversion (the model draws it from the noise estimate of the corner at its own temperature, 221 to 304 uV of OTA noise at gain 2 plus the banks' kT/C), as expected for the largest of 65 draws.
