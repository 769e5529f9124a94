# Supply rejection at the slow corners: the parked units

The `psrr` row ran its 20 mismatch samples at tt only. Run with nominal devices at every corner, the channel missed 50 dB at the slow corners, and only at gains 1 and 0.5. The figures below come from the `psrr` bench with the extracted OTA core and the schematic sampler.

| Corner | Gain 2 | Gain 1 | Gain 0.5 |
|---|---|---|---|
| ss_hot, before | 70.9 dB | 45.5 dB | 48.2 dB |

## Finding the path

We cut the run down to one gain (two conversions after two settling cycles, the same two readings a gain as the bench) and moved groups of devices from `vdd` to a quiet copy of the corner's supply, one group at a time. Each line is gain 1 at ss_hot, nominal devices, schematic sampler, extracted core.

| Devices on the quiet supply | psrr |
|---|---|
| none | 45.7 dB |
| the whole sampler | 62.4 dB |
| the sampler's phase and select inverters | 62.0 dB |
| bulk of every switch PMOS | 44.1 dB |
| the three boost circuits | 46.1 dB |
| the clamp-phase inverters (`p_shr_e_b`, `p_shs_e_b`) | 45.6 dB |
| the boost-phase inverters (`p_shr_b`, `p_shs_b`) | 45.5 dB |
| the select inverters (`gsel0_b`, `gsel1_b`) | 65.5 dB |
| `gsel1_b` on the park NMOS only | 61.5 dB |
| `gsel1_b` on the select PMOS only | 45.6 dB |

The path is the park NMOS of a deselected unit, whose gate sits at `vdd`.

## Cause

A deselected unit's met3 plate stays on the bottom node, so when the column switch closes and the bottom node jumps from the crowbar level to `col`, the parked capm plate jumps too and must return to `vcm` through the park TG before the bank is isolated. At ss_hot the TG was weak: the 2/0.15 NMOS has 0.72 V of gate drive against a threshold near 0.55 V with its source at 0.9 V, and the 4/0.35 PMOS added little. The parked plate was still 2.4 mV (CR) and 1.2 mV (CS) away from `vcm` at the isolation instants, with a time constant near 16 ns (waveform of the same cut-down run). The charge held on the bottom node includes the parked unit times that residue. The NMOS's drive follows `vdd`, so a 10 mV change of supply changes its on-resistance by several percent and the residue by a large part of itself, and the two banks are isolated 40 ns apart.

## Fix

The park PMOS is now 16/0.35 (four fingers). Its gate sits at `vss` through the select pin, so its drive is set by `vcm` and does not follow the supply, and it settles the parked plate within a few ns. The park NMOS stays at 2/0.15. The PMOS adds about 5 fF of junction to each unit's capm plate, which is part of the summing node when the unit is selected.

The `psrr` bench now also drives the gain pins through the supply, as the phases already were, since they come from logic on the same supply.

## Figures after the fix

With the park PMOS at 16/0.35 and the gain pins driven through the supply, single runs of the `psrr` bench (schematic sampler, extracted OTA core as it was then, nominal devices) gave at least 56.2 dB at tt, 54.3 dB at ss_cold, 68.4 dB at ss_hot, 55.6 dB at ff_cold and 57.0 dB at ff_hot, the worst of each corner now at gain 2. In the CI run of commit 6e5c415, after the OTA was reworked for noise, the row `psrr_corners` reads at least 56.0 dB (tt, gain 2), and `psrr` reads at least 55.8 dB over its 20 samples at tt. The `func` and `cmsweep` benches at ss_hot moved by less than 0.02 %FS and 0.1 mV with the larger park PMOS.
