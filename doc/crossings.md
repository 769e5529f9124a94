# Range crossings

Before the corners count as closed, the shortest bench of each block was run once at the crossings that the specification's ranges allow beyond the five signed-off corners. The run is `make crossings`, which uses crossings/crossings.toml (the sign-off configuration plus four corners) and is not part of CI. The figures below are from the run at commit 768fbb5, with the extracted OTA core (capacitance only) and the schematic sampler and bias tree, with no mismatch. Every row held, so no case was added to the sign-off configuration.

| Corner | Process | vdd, V | Temperature, C | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | 0 | high |
| ff_hot_lowsupply | ff | 1.62 | 85 | low |
| ss_cold_highsupply | ss | 1.98 | 0 | high |
| ff_passives_high | ff | 1.98 | 85 | high |
| ss_passives_low | ss | 1.62 | 0 | low |

| Block | Bench, row | ss_cold | ff_hot_lowsupply | ss_cold_highsupply | ff_passives_high | ss_passives_low | Limit |
|---|---|---|---|---|---|---|---|
| `wrac_sample` | `gain`, gain_error (%) | -0.47 | -0.60 | -0.37 | -0.69 | -0.36 | ±1 |
| `wrac_cmff`, `wrac_out` | `loop`, phase_margin (deg) | 86.3 | 61.3 | 81.1 | 72.4 | 69.9 | 50 or more |
| `wrac_cmff`, `wrac_out` | `loop`, dc_gain (dB) | 75.9 | 70.7 | 77.5 | 72.2 | 75.9 | 60 or more (stretch) |
| `wrac_cmff`, `wrac_out` | `cmloop`, cm_stability (deg) | 119.3 | 109.3 | 107.0 | 101.1 | 116.9 | 45 or more |
| `wrac_bias` | `startup`, startup (ns) | 176.0 | 140.8 | 157.2 | 174.0 | 158.4 | 1000 or less |

The least margin of these runs is the phase margin at ff 1.62 V 85 C (61.3 deg against 50). The run took 343 s on one thread.
