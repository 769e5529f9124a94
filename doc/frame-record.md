# Full-frame linearity record on the model

The record runs one frame of column values through the real-number model at each gain and at each corner's parameters, once with the model's noise off and once with it on. A frame is 65 conversions of the 5 MS/s timing. The column's reset level is 1.32 V, the top of its range, and the CDS input sweeps from dark to the smaller of 1 V of differential output and the 0.97 V that the column range allows (0.5 V at gain 2, 0.97 V at gains 1 and 0.5). Each output is read 96 ns after the amplify edge, where the ADC samples it.

A least-squares line is fitted to the output against the CDS input at each gain. The gain error is the fitted slope's departure from G, taken over the swept input and given in percent of the 1 V differential full scale. The INL is the largest distance of a conversion from the line, in the same unit. The offset is the line's intercept. The model's parameters come from the `model` bench at each corner (extracted OTA core, schematic sampler and bias), and the noise draw uses seed 1.

## Run

The steps of `make frame` at commit 3142450, on two cores in place of its five: `signoff sim signoff/wrac.toml model --out build/frame/model --samples 0 -j 2` for the parameters of the five corners (1 min 6 s), then `tclsh model/frame.tcl build/frame/model build/frame tt ss_cold ss_hot ff_cold ff_hot` with Icarus Verilog 13 (2 min 24 s). Each corner's parameters come from the channel at that corner's supply (1.62 V at ss_cold and ss_hot, 1.98 V at ff_cold and ff_hot). Every case is within the 2 %FS of the specification's function row, so the record has no failure to list.

## Results

| Corner | Noise | Gain | Gain error (%FS) | INL (%FS) | Offset (mV) | Within 2 %FS |
|---|---|---|---|---|---|---|
| tt | off | 2.0 | -0.179 | 0.0000 | -0.177 | yes |
| tt | off | 1.0 | -0.157 | 0.0000 | -0.089 | yes |
| tt | off | 0.5 | -0.074 | 0.0000 | -0.044 | yes |
| tt | on | 2.0 | -0.201 | 0.0956 | -0.118 | yes |
| tt | on | 1.0 | -0.155 | 0.0422 | -0.089 | yes |
| tt | on | 0.5 | -0.084 | 0.0472 | 0.022 | yes |
| ss_cold | off | 2.0 | -0.299 | 0.0000 | 0.121 | yes |
| ss_cold | off | 1.0 | -0.274 | 0.0000 | 0.061 | yes |
| ss_cold | off | 0.5 | -0.133 | 0.0000 | 0.030 | yes |
| ss_cold | on | 2.0 | -0.319 | 0.0847 | 0.173 | yes |
| ss_cold | on | 1.0 | -0.274 | 0.0361 | 0.060 | yes |
| ss_cold | on | 0.5 | -0.141 | 0.0389 | 0.085 | yes |
| ss_hot | off | 2.0 | -0.310 | 0.0000 | 0.084 | yes |
| ss_hot | off | 1.0 | -0.273 | 0.0000 | 0.042 | yes |
| ss_hot | off | 0.5 | -0.130 | 0.0000 | 0.021 | yes |
| ss_hot | on | 2.0 | -0.332 | 0.0957 | 0.142 | yes |
| ss_hot | on | 1.0 | -0.272 | 0.0422 | 0.041 | yes |
| ss_hot | on | 0.5 | -0.140 | 0.0471 | 0.087 | yes |
| ff_cold | off | 2.0 | -0.238 | 0.0000 | 0.079 | yes |
| ff_cold | off | 1.0 | -0.216 | 0.0000 | 0.039 | yes |
| ff_cold | off | 0.5 | -0.104 | 0.0000 | 0.020 | yes |
| ff_cold | on | 2.0 | -0.260 | 0.0984 | 0.139 | yes |
| ff_cold | on | 1.0 | -0.214 | 0.0437 | 0.039 | yes |
| ff_cold | on | 0.5 | -0.114 | 0.0491 | 0.089 | yes |
| ff_hot | off | 2.0 | -0.236 | 0.0000 | 0.109 | yes |
| ff_hot | off | 1.0 | -0.206 | 0.0000 | 0.054 | yes |
| ff_hot | off | 0.5 | -0.097 | 0.0000 | 0.027 | yes |
| ff_hot | on | 2.0 | -0.262 | 0.1104 | 0.176 | yes |
| ff_hot | on | 1.0 | -0.204 | 0.0489 | 0.054 | yes |
| ff_hot | on | 0.5 | -0.108 | 0.0550 | 0.105 | yes |

## Reading the record

- With the noise off the INL is zero to the fourth decimal at every corner. The model's transfer is linear by construction (the sampled charge, the finite loop gain and the supply coupling are all linear in the input), so this record measures the model's settling and noise, not the transistors' nonlinearity. That part is covered on transistors by the rows `function` and `fullscale_sweep` and by the gain bench's two input levels.
- The gain error is -0.07 to -0.33 %FS, with the largest at ss_hot and gain 2. It comes from the model's sampled-charge gain and its finite loop gain. The gain row on transistors reads -0.44% to -0.66% at gain 2, which would be -0.44 to -0.66 %FS at full scale. The two are taken between different levels. The gain bench takes its slope between 0.1 V and 0.42 V at the floating diffusion, and the model bench takes its sampled-charge gain between a dark and a half-scale cycle. That the two slopes differ shows that the transistors' error is not linear in the input, which the linear model does not carry. The model is held to the transistors at full scale only (the `model` row, at most 0.76 mV at 1 V in these runs), so its gain error between those levels is not checked against the transistors.
- With the noise on the INL grows to 0.04 to 0.11 %FS. That is about three times the output noise of one conversion (the model draws it from the noise estimate of the corner at its own temperature, 237 to 309 uV of OTA noise at gain 2 plus the banks' kT/C), as expected for the largest of 65 draws.
