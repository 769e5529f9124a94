# Full-frame linearity record on the model

The record runs one frame of column values through the real-number model at each gain and at each corner's parameters, once with the model's noise off and once with it on. A frame is 65 conversions of the 5 MS/s timing. The column's reset level is 1.32 V, the top of its range, and the CDS input sweeps from dark to the smaller of 1 V of differential output and the 0.97 V that the column range allows (0.5 V at gain 2, 0.97 V at gains 1 and 0.5). Each output is read 96 ns after the amplify edge, where the ADC samples it.

A least-squares line is fitted to the output against the CDS input at each gain. The gain error is the fitted slope's departure from G, taken over the swept input and given in percent of the 1 V differential full scale. The INL is the largest distance of a conversion from the line, in the same unit. The offset is the line's intercept. The model's parameters come from the `model` bench at each corner (extracted OTA core, schematic sampler and bias), and the noise draw uses seed 1.

## Run

`make frame` at commit e9c2301. It ran `signoff sim signoff/wrac.toml model --out build/frame/model --samples 0 -j 5` for the parameters of the five corners, then model/frame.tcl with Icarus Verilog 13, and took 5 min 46 s. Every case is within the 2 %FS of the specification's function row, so the record has no failure to list.

## Results

| Corner | Noise | Gain | Gain error (%FS) | INL (%FS) | Offset (mV) | Within 2 %FS |
|---|---|---|---|---|---|---|
| tt | off | 2.0 | -0.179 | 0.0000 | -0.177 | yes |
| tt | off | 1.0 | -0.157 | 0.0000 | -0.089 | yes |
| tt | off | 0.5 | -0.074 | 0.0000 | -0.044 | yes |
| tt | on | 2.0 | -0.201 | 0.0956 | -0.118 | yes |
| tt | on | 1.0 | -0.155 | 0.0422 | -0.089 | yes |
| tt | on | 0.5 | -0.084 | 0.0472 | 0.022 | yes |
| ss_cold | off | 2.0 | -0.269 | 0.0000 | 0.124 | yes |
| ss_cold | off | 1.0 | -0.247 | 0.0000 | 0.062 | yes |
| ss_cold | off | 0.5 | -0.120 | 0.0000 | 0.031 | yes |
| ss_cold | on | 2.0 | -0.289 | 0.0867 | 0.177 | yes |
| ss_cold | on | 1.0 | -0.246 | 0.0375 | 0.061 | yes |
| ss_cold | on | 0.5 | -0.128 | 0.0413 | 0.089 | yes |
| ss_hot | off | 2.0 | -0.286 | 0.0000 | 0.073 | yes |
| ss_hot | off | 1.0 | -0.253 | 0.0000 | 0.036 | yes |
| ss_hot | off | 0.5 | -0.121 | 0.0000 | 0.018 | yes |
| ss_hot | on | 2.0 | -0.308 | 0.0970 | 0.133 | yes |
| ss_hot | on | 1.0 | -0.252 | 0.0429 | 0.036 | yes |
| ss_hot | on | 0.5 | -0.131 | 0.0480 | 0.086 | yes |
| ff_cold | off | 2.0 | -0.204 | 0.0000 | -0.046 | yes |
| ff_cold | off | 1.0 | -0.182 | 0.0000 | -0.023 | yes |
| ff_cold | off | 0.5 | -0.087 | 0.0000 | -0.011 | yes |
| ff_cold | on | 2.0 | -0.227 | 0.0975 | 0.014 | yes |
| ff_cold | on | 1.0 | -0.181 | 0.0431 | -0.023 | yes |
| ff_cold | on | 0.5 | -0.097 | 0.0484 | 0.057 | yes |
| ff_hot | off | 2.0 | -0.220 | 0.0000 | 0.095 | yes |
| ff_hot | off | 1.0 | -0.188 | 0.0000 | 0.048 | yes |
| ff_hot | off | 0.5 | -0.088 | 0.0000 | 0.024 | yes |
| ff_hot | on | 2.0 | -0.245 | 0.1100 | 0.163 | yes |
| ff_hot | on | 1.0 | -0.187 | 0.0491 | 0.047 | yes |
| ff_hot | on | 0.5 | -0.099 | 0.0555 | 0.102 | yes |

## Reading the record

- With the noise off the INL is zero to the fourth decimal at every corner. The model's transfer is linear by construction (the sampled charge, the finite loop gain and the supply coupling are all linear in the input), so this record measures the model's settling and noise, not the transistors' nonlinearity. That part is covered on transistors by the rows `function` and `fullscale_sweep` and by the gain bench's two input levels.
- The gain error is -0.07 to -0.31 %FS, with the largest at ss_hot and gain 2. It comes from the model's sampled-charge gain and its finite loop gain. The gain row on transistors reads -0.44% to -0.66% at gain 2, which would be -0.44 to -0.66 %FS at full scale, The two are taken between different levels. The gain bench takes its slope between 0.1 V and 0.42 V at the floating diffusion, and the model bench takes its sampled-charge gain between a dark and a half-scale cycle. That the two slopes differ shows that the transistors' error is not linear in the input, which the linear model does not carry. The model is held to the transistors at full scale only (the `model` row, at most 0.72 mV at 1 V), so its gain error between those levels is not checked against the transistors.
- With the noise on the INL grows to 0.04 to 0.11 %FS. That is about three times the output noise of one conversion (the model draws it from the noise estimate of the corner at its own temperature, 243 to 308 uV of OTA noise at gain 2 plus the banks' kT/C), as expected for the largest of 65 draws.
