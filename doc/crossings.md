# Range crossings

Before the corners count as closed, the shortest bench of each block was run once at the crossings that the specification's ranges allow beyond the five signed-off corners. The run is `make crossings`, which uses crossings/crossings.toml (the sign-off configuration plus four corners) and is not part of CI. The figures below are from the schematic netlists with estimated wire loads, at commit d395210, with no mismatch. Every row held, so no case was added to the sign-off configuration.

| Corner | Process | vdd, V | Temperature, C | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | 0 | high |
| ff_hot_lowsupply | ff | 1.62 | 85 | low |
| ss_cold_highsupply | ss | 1.98 | 0 | high |
| ff_passives_high | ff | 1.98 | 85 | high |
| ss_passives_low | ss | 1.62 | 0 | low |

| Block | Bench, row | ss_cold | ff_hot_lowsupply | ss_cold_highsupply | ff_passives_high | ss_passives_low | Limit |
|---|---|---|---|---|---|---|---|
| `wrac_sample` | `gain`, gain_error (%) | -0.72 | +0.34 | -0.85 | +0.51 | -0.78 | ±1 |
| `wrac_cmff`, `wrac_out` | `loop`, phase_margin (deg) | 87.9 | 62.3 | 83.6 | 75.5 | 71.5 | 50 or more |
| `wrac_cmff`, `wrac_out` | `loop`, dc_gain (dB) | 77.0 | 72.3 | 78.7 | 73.4 | 77.0 | 60 or more (stretch) |
| `wrac_cmff`, `wrac_out` | `cmloop`, cm_stability (deg) | 147.2 | 128.3 | 121.8 | 111.3 | 146.6 | 45 or more |
| `wrac_bias` | `startup`, startup (ns) | 246.8 | 215.7 | 248.3 | 258.5 | 207.0 | 1000 or less |

The gain row keeps 0.15% of margin at ss 1.98 V 0 C, the least of these runs. The crossings must be run again once the OTA core is drawn and extracted.
