# Bottom-plate sampling restored

With `p_top` closed during reset, the reset loop replaced the top-plate charge and the sample lived on the floating bottom nodes. Every vdd-tied part on a bottom node (above all the column PMOS's n-well) then reached the held sample between 40 and 80 ns, and ten device-level attempts stopped at 43 dB of supply rejection (note "Supply rejection and gain error of the sampler"). We therefore went back to bottom-plate sampling. The top plates are clamped to `vcm` while the column is sampled, the clamp edge is the sampling instant, and `p_top` now rises with `p_amp` at 100 ns, after `p_rst` has opened. The charge on each top node from its clamp edge on is the sample, so nothing on a bottom node reaches it, and the rule for supply paths applies to the top nodes alone.

## Scheme

- Units have their capm plate on the top node. The gain-select TGs sit on the met3 side, between each optional unit and the bank's bottom node.
- A deselected unit has its met3 plate tied to the top node by a minimum NMOS (0.42/0.15), so it holds no charge. Its select PMOS then puts one small junction to vdd on the top node, so that PMOS was halved and has the unit on its inner strip.
- The clamps are lvt PMOS devices with their n-well on `vcm`. Their gates rise to vdd after isolation, and the overlap charge runs from the turn-off level to the vdd at `p_top`, which is the same for both banks.
- The crowbar is a full TG (12/0.15 NMOS, 24/0.35 PMOS), because the bottom nodes reach about 1.6 V at ff_hot with a 1.6 V pixel reset. Its n-well and `p_amp_b` gate sit on the bottom nodes, which no longer hold the sample.
- The tuned NMOS dummies on the bottom nodes (`xdum_*`) are gone. In their place each col TG has half-size copies of both its halves on the bottom node (`xbdum_*`) and on `col` (`xcdum_*_n`, `xcdum_*_p`). None is sized to a corner.

## Common-mode kick

When the tops move from `vcm` to V* at the join, the strays of the top node and the bottom node draw (Cb' + Ctp)(V* - vcm) from CF. With the scheme above and nothing else, `cmsweep` read 69.5 to 86.6 mV of output CM error at ss_cold (attempt 1 below), where V* is 0.59 V.

A capacitor Ck on each input gives that charge back. Its far plate is held on `vcm` through `p_rst` and switched to `vstar` in `p_amp`, so it returns Ck (vstar - vcm) to each summing node. `vstar` is a replica of V* in `wrac_bias`: a 36/0.25 pfet_01v8 diode from `vdd` (a fifth of one input device) carrying 40 uA from the reference mirror. At tt it sits at 0.858 V against a V* of 0.839 V. Both Ck plates switch at the same instants on both sides, so the supply reaches the output through `vstar` as common mode only. A quiet replica was not needed for that reason.

Ck is an 11.2 um MIM square (about 0.25 pF), the stray estimate for Cb' + Ctp at gain 2. The kick still depends on the gain, because the met3 strays on the bottom node grow with the number of selected units, and on the column level, because the junctions and the dummy channels on the bottom node are voltage dependent. A single Ck cannot follow either.

Taking the far plate back to the summing node in `p_amp` (attempt 2) does not work. That node then joins the same charge island, so Ck holds no net charge and only its own stray adds to the kick.

## Small-signal benches

`channel_probe` now closes `p_top` only in the amplify phase, as the transient does. Every plate that floats in a phase is held through 1 MH at the level that the transient shows in that phase: tops at `vcm` in reset, and bottoms at `col` in reset and at `col` + V* - `vcm` in amplify. The transient at tt, ss_cold and a 1.4 V pixel reset agrees with this within the charge that the switches leave (up to 80 mV on the tops and bottoms in reset at tt, and 30 to 45 mV on the crowbar level in amplify):

| Corner | V* in reset | tops in reset | bottoms in reset, over `col` | crowbar level in amplify | `col` + V* - `vcm` |
|---|---|---|---|---|---|
| tt | 0.839 V | 0.977 to 0.980 V | +72 to +75 mV | 1.011 V | 1.006 V |
| ss_cold | 0.587 V | 0.944 to 0.947 V | +39 to +42 mV | 0.728 V | 0.703 V |

The ss_cold row comes from attempt 2, and the tt row from attempt 3 before its bottom-node dummies were added (scratch copies of the `gain` deck with the extracted core).

The noise bench's held probe follows the new scheme. When `p_rst` opens the tops are still isolated, so the summing node holds (CF + Ck + CP) v(in) - CF v(cf) - Ck v(ck) and no bank term. The probe takes CF = 1 pF, Ck = 0.25 pF and CP = 0.3 pF. We did not check the factor 1.55 by an injection run, as was done for the old probe.

## Attempts

Every figure is from `signoff sim signoff/wrac.toml BENCH --corner CORNER --samples 0` with the extracted OTA core, unless it is marked as a scratch run.

| # | Change | `psrr`, tt, no mismatch | `gain_error` at gain 2 | Other rows |
|---|---|---|---|---|
| 1 | plates swapped, `p_top` at 100 ns, PMOS clamps on `vcm`, TG crowbar, tuned dummies removed | bench timed out after 30 min, no figure | -0.25% (tt) | `output_cm` 86.6 mV at ss_cold (missed), `fullscale_sweep` 0.43 %FS |
| 2 | 1, Ck far plate switched to the summing node in `p_amp` | not run | not run | output CM 0.80 V at ss_cold in a scratch `gain` deck, worse than 1 |
| 3 | 1, Ck far plate switched to `vstar`, half-size dummies on the bottom nodes | not run | not run | `output_cm` 15.5 to 40.7 mV at ss_cold |
| 4 | 3, half-size PMOS dummies on `col`, `p_shr` and `p_shs` inverters doubled, `psrr` bench shortened to seven cycles | 59.3 (gain 2), 51.4 (gain 1), 56.3 (gain 0.5) dB | -0.29% (ss_cold), -0.51% (ss_hot), -0.25% (tt, attempt 1), -0.22% (ff_cold), -0.74% (ff_hot) | see below |

## State after attempt 4

| Row | Bench | Corners run | Result |
|---|---|---|---|
| `gain_error` | `gain` | all five | -0.74% (ff_hot) to -0.22% (ff_cold), -0.26% at tt |
| `output_cm` | `cmsweep` | all five | at most 48.4 mV (ff_cold), 44.9 mV (tt), 38.0 mV (ss_cold), 37.7 mV (ss_hot), 31.1 mV (ff_hot) |
| `fullscale_sweep` | `cmsweep` | all five | at most 1.01 %FS (ff_hot) |
| `settle` | `settle` | tt, ss_cold, ss_hot, ff_hot | 54.7 ns (ss_cold) to 71.4 ns (ss_hot) |
| `power` | `settle` | tt | 4.24 mW |
| `phase_margin` | `loop` | tt, ss_cold, ff_hot | 63.0 deg (ff_hot), 77.9 deg (tt), 89.3 deg (ss_cold) |
| `cm_stability` | `cmloop` | ss_cold, ff_hot | 98.4 deg (ff_hot), 118.8 deg (ss_cold) |
| `settle_10ms` (stretch) | `settle_fast` | tt | 44.6 ns, missed as before |
| `noise` | `noise` | tt, ff_cold and ff_hot at 85 C | 347.6 uV (ff), 328.8 uV (tt) |
| `function` | `func` | ss_cold | 0.44 %FS |
| `startup` | `startup` | ss_hot | 144.7 ns |

The `settle` bench was not run at ff_cold, `loop` not at ss_hot and ff_cold, `cmloop` at ss_cold and ff_hot alone, `func` at ss_cold alone, `startup` at ss_hot alone, and `noise` not at the ss corners. The `output_cm` row holds with little margin: 48.4 mV at ff_cold and 44.9 mV at tt, both at gain 2 and the top of the reset sweep.

## Small CDS

A scratch copy of the `gain` deck ran a 4 mV drop of FD at a 1.2 V and at a 1.6 V pixel reset, at gain 2. The error is taken against the column difference at the two clamp edges:

| Corner | Pixel reset | Column difference | Output | Error |
|---|---|---|---|---|
| ff_hot | 1.2 V | -3.08 mV | -6.21 mV | +0.9% |
| ff_hot | 1.6 V | -6.01 mV | -11.73 mV | -2.4% |
| ss_cold | 1.2 V | -2.12 mV | -4.21 mV | -0.6% |
| ss_cold | 1.6 V | -2.93 mV | -5.18 mV | -11.6% |

The crowbar TG conducts at both ends, and what is left at ss_cold and 1.6 V is about 0.7 mV of output offset (the `gain` bench reads -0.95 mV of offset at ss_cold). The column difference has the opposite sign to the FD step and grows with the reset level, so the column still carries part of the CR switch's release when the transfer pulse ends. Neither was followed further.

## Supply rejection

The `psrr` bench on attempt 4, at tt with no mismatch, prints 59.3 dB at gain 2, 51.4 dB at gain 1 and 56.3 dB at gain 0.5. To see how much of that is the circuit, we ran a scratch copy of the same deck with a 25 mV tone in place of 50 mV. The worst-phase output error at the tone was:

| Gain | 50 mV tone | 25 mV tone | Ratio |
|---|---|---|---|
| 2 | 54 uV | 48 uV | 1.13 |
| 1 | 135 uV | 55 uV | 2.46 |
| 0.5 | 76 uV | 29 uV | 2.63 |

At gains 1 and 0.5 the error grows with the tone, though not exactly in proportion. At gain 2 it does not, so there the figure is the integrator's floor of about 50 uV, which is a third of the 158 uV that 50 dB allows. The fitted error rests on two cycles per gain, and 40 to 50 uV of numerical scatter, as measured in the note "Supply rejection and gain error of the sampler", is of the same order as the gain 2 and gain 0.5 errors.

The row is judged on 20 mismatch samples at tt. One bench run takes about 28 minutes on one thread here, and that run was not made, so the row stays open. The bench has `minutes = 60` in the configuration because a run came close to the 30-minute default on a loaded machine, and the ten-cycle version that ran to 2000 ns timed out.

## Outcome

This direction was not kept. It was tried side by side with the bootstrapped column switch (note "Bootstrapped column switch with the tops joined in reset"), which keeps `p_top` in reset and removes every supply-tied part from the bottom nodes instead. On the same benches without mismatch that scheme left more margin on every row that the two schemes share: `output_cm` 36.9 mV worst against 48.4 mV here, noise 338.9 uV against 347.6 uV, and 53.3 dB or more of supply rejection at every gain against 51.4 dB at gain 1 here. It also needs no replica of V* and no Ck. The netlist of attempt 4 is not part of the project, and the figures above are kept as the record of the attempt.
