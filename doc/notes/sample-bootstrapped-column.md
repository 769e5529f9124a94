# Bootstrapped column switch with the tops joined in reset

`p_top` still joins the top plates to the OTA inputs while `p_rst` holds the reset loop closed, so the reset loop replaces the top-plate charge and the sample is held by the charge on the floating bottom nodes (`bot_r`, `bot_s`). We kept that scheme and removed every supply-tied part from the bottom nodes instead. Between a bank's isolation and the crowbar, no element tied to `vdd` may put charge on a bottom node unless an equal element does the same on the other bank at the same instant. In the previous netlist the column PMOS's n-well junction broke that rule on CR alone between 40 and 80 ns, and ten device-level attempts stopped at 43 dB (note: Supply rejection and gain error of the sampler).

Charge that reaches a bottom node after `p_rst` opens (97 ns) moves the output common mode only, because the crowbar then joins the two nodes and the differential output is fixed by the charge held on the summing nodes. The crowbar therefore needs to conduct, but its own charge does not have to match between the banks.

## Parts on the bottom nodes

| Part | Previous netlist | Now |
|---|---|---|
| column switch | lvt TG 24/0.15 NMOS and 48/0.35 PMOS, n-well on `vdd` | bootstrapped nfet_01v8_lvt 4/0.15, gate held at `vss` through the hold |
| bottom dummies `xdum_*` | 18.5/0.35 NMOS, sized to centre the gain error over the corners | removed |
| column-side dummies `xcdum_*` | 12/0.15 NMOS on `col`, trimmed on the supply tone | removed |
| deselected unit | top plate tied to the bottom node by an NMOS and a 1 um PMOS on `vdd` | capm plate parked on `vcm`, met3 plate on the bottom node |
| crowbar | 12/0.15 NMOS, gate at `vdd` during `p_amp` | bootstrapped nfet_01v8_lvt 8/0.15, boosted from `bot_s` |

In the hold a bottom node now sees n+ junctions to the substrate, MIM met3 strays, the overlap of gates that sit at `vss`, and a parked unit's capacitance to `vcm`. None of them is tied to `vdd`.

## Column switch

Each bank has its own boost circuit, made of kit devices and a 150 fF `sky130_fd_pr__cap_mim_m3_1` (`xboost_r`, `xboost_s`). It follows the usual bootstrap arrangement:

- In the hold, `xcharge_*_bot` and `xcharge_*_top` charge the capacitor to `vdd`, and `xoff_*` with its cascode `xoff_*_cas` holds the gate at `vss`.
- When `p_shr` rises, `xctl_*_start` pulls the control node low, `xpass_*` joins the capacitor's top to the gate, and the gate rises to most of `vdd` at once. The switch is then closed but not yet boosted.
- The capacitor's bottom plate follows `col` through `xfollow_*`, a slow lvt TG on the early phase, and lifts the gate to `col` plus the stored supply over a few ns.
- `p_shr_e` falls 2 ns before `p_shr` and opens `xfollow_*`. When `p_shr` falls, the gate discharges into `xoff_*`, and the capacitor's charge no longer flows through `col`.

Two orderings matter here:

- At turn-on the bottom node still holds the last crowbar level, up to 0.43 V below `col`. The slow follower lets the switch equalize the bottom node before the boost arrives, so the gate never stands more than the stored supply above either terminal.
- The column is driven through the pixel follower's 1 mS only. With the follower closed while the gate discharged (the classic arrangement), the capacitor drew about Cb times 1.3 V from `col` just before the switch opened, and the sample would have taken that dip. The early phase removes it.

The gate-to-source voltage is held near 0.9 vdd at every column level, so the channel charge does not follow the level and no dummy is needed. The charge still scales with the stored supply, so the switch is kept at 4 um. Its supply term is about 2.5 fF/V on 2.1 pF, which for the 12.5 mV that the tone moves between the two sampling instants is about 30 uV at the output at gain 2.

## Crowbar

The crowbar uses the same boost circuit, on `p_amp`, with the capacitor's bottom plate joined to `bot_s` through `xfollow_bar`. The reset level is never below the signal level, so `bot_s` is the lower terminal, and the gate stays within the stored supply of both nodes. With the gate at `bot_s` plus the stored supply the crowbar conducts with the bottom nodes at 1.6 V at ff_hot, where the previous NMOS was subthreshold.

## Deselected units

At gains 1 and 0.5 a deselected unit has its capm plate parked on `vcm` by a static TG (`xpark_*`), and its met3 plate stays on the bottom node. The unit is a capacitance to a quiet node, so it neither moves the sampled charge nor draws from CF, and the gain stays the ratio of the selected units to CF. The select and park switches touch only the unit's capm plate, which is part of the top node when selected and sits on `vcm` when not.

## Gate-to-terminal voltage

We measured the largest gate-to-source and gate-to-drain voltage of every device in the three boost circuits over three cycles of the `gain` bench (scratch copy, schematic `wrac_sample`, extracted core), at tt with a 1.4 V reset level and at ff_hot (1.98 V) with a 1.6 V reset level.

| Devices | tt, 1.8 V | ff_hot, 1.98 V |
|---|---|---|
| column switches `xcol_r`, `xcol_s` | 1.68 V | 1.73 V |
| crowbar `xbar` | 1.58 V | 1.61 V |
| boost devices, quiet level | 1.82 V | 1.98 V |
| boost devices, peak at the phase edges | 1.83 V | 2.00 V |

The switches themselves stay well inside 1.98 V. The boost devices sit at the full supply across their gates in the hold, like any inverter, and the phase edges kick the small control node and the gate by up to 20 mV for a fraction of a ns, so the peak is 2.00 V at 1.98 V. The gate-to-bulk voltage of a boosted switch reaches `col` plus the stored supply (3.1 V at ff_hot), carried by the depletion region under the inverted channel. There is no bench row for this figure yet.

## Small-signal anchors

The `loop`, `cmloop` and `noise` benches use the channel with static phases, where the bottom plates and, in the amplify phase, the crowbar's boost capacitor float. Each has 1 MH to the level that the transient shows in the same phase:

- bottom plates, both phases: V* + `col` - `vcm`, the sampled column level carried up with the tops;
- crowbar boost top, amplify phase: the bottom plates plus 0.85 vdd.

## Attempts

| # | Change | `psrr`, dB, tt | `gain_error`, % (corners) | Other rows moved |
|---|---|---|---|---|
| 0 | previous netlist (note: Supply rejection and gain error of the sampler) | 42.6 at gain 2, fine deck, no mismatch | -0.75 (ss_cold) to +0.71 (ff_hot) | |
| 1 | bootstrapped column switches and crowbar, dummies removed, deselected units parked on `vcm` | 53.3 at gain 2 (single-gain deck), 61.7 at gain 1, 63.9 at gain 0.5, no mismatch | -0.65 (ss_hot) to -0.44 (tt) | `fullscale_sweep` at most 0.65 %FS (was 1.64), `output_cm` 36.9 mV at ff_hot (was 13.0) |

## Results

Every figure below comes from `signoff sim signoff/wrac.toml BENCH --corner CORNER -j 1 --samples 0`, with the schematic `wrac_sample` and `wrac_bias` and the extracted OTA core.

| Row (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| `gain_error` (`gain`) | -0.44% | -0.46% | -0.65% | -0.47% | -0.57% | ±1% |
| `settle` (`settle`) | 51.8 ns | 53.2 ns | 68.8 ns | 50.0 ns | 67.9 ns | 80 ns |
| `power` (`settle`) | 4.21 mW | | | | | 4.5 mW at tt |
| `output_cm` (`cmsweep`) | 11.5 mV | 9.8 mV | 4.4 mV | 19.3 mV | 36.9 mV | 50 mV |
| `fullscale_sweep` (`cmsweep`) | 0.50 %FS | 0.50 %FS | 0.65 %FS | 0.47 %FS | 0.58 %FS | 2 %FS |
| `function` (`func`) | 0.49 %FS | 0.53 %FS | 0.72 %FS | 0.47 %FS | 0.58 %FS | 2 %FS |
| `noise` (`noise`, 85 C) | 319.6 uV | 301.4 uV | | 338.9 uV | 338.9 uV | 350 uV |
| `phase_margin` (`loop`) | 73.5 deg | 86.2 deg | 73.7 deg | | 58.2 deg | 50 deg |
| `cm_stability` (`cmloop`) | 107.1 deg | | 122.3 deg | | 98.4 deg | 45 deg |
| `psrr` (single-gain deck, no mismatch) | 53.3 dB at gain 2 | | | | | 50 dB |
| `psrr` (scratch copy of the `psrr` bench, one gain a run, no mismatch) | 61.7 dB at gain 1, 63.9 dB at gain 0.5 | | | | | 50 dB |
| `startup` (`startup`) | 148.6 ns | | | | | 1000 ns |
| `dc_gain` (`loop`), stretch | 75.2 dB | 75.9 dB | 72.1 dB | | 72.2 dB | 60 dB |

The output CM at ff_hot rose from 13.0 mV to 36.9 mV. When the crowbar closes, its boost capacitor's bottom plate and the gate load are charged from `bot_s` up to the bottom-node level, and that charge lowers the joined node, which the output CM then follows through C / CF. It stays inside the 50 mV row, but it is the largest CM term now.

The noise estimate uses the method of the noise note (note: OTA: noise held at the end of reset) with the new anchors. It moved from 342.3 uV to 338.9 uV at ff, so the row keeps a margin of 3%.

A 4 mV step at the floating diffusion reads right at both ends of the reset sweep. We ran a scratch copy of the `gain` bench with that step in place of the 0.1 V one and compared the output with the gain times the column CDS that the bench itself reads. The bench pixel's transfer feedthrough turns the 4 mV into -1.8 to +0.8 mV at `col`, so the ratio is judged on that column step:

| Corner, gain, reset level | Column CDS | Output / (gain x column CDS) |
|---|---|---|
| ff_hot, gain 2, 1.6 V | -1.75 mV | 0.985 |
| ff_hot, gain 2, 1.2 V | +0.79 mV | 1.056 |
| ff_hot, gain 0.5, 1.6 V | -1.82 mV | 1.019 |
| ss_hot, gain 2, 1.6 V | -3.00 mV | 1.006 |

The largest difference is 0.09 mV at the output. The previous NMOS crowbar read a 6 mV CDS 80% low at ff_hot.

## Tone scaling

We ran the fine `psrr` deck at gain 2, tt, without mismatch, once quiet and then with 25 mV and 50 mV tones, all three in one scratch run. The output error at each of the five reading instants was, in uV:

| Tone | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 4 | Cycle 5 | Worst |
|---|---|---|---|---|---|---|
| 25 mV | -20.2 | 14.7 | 25.4 | 3.2 | -24.4 | 25.4 |
| 50 mV | 5.0 | 26.0 | 61.9 | 11.2 | -59.6 | 61.9 |

In the cycles with the largest error (3 and 5) the error doubles with the tone (ratio 2.4 both), so that part is the circuit's. Cycle 1 does not scale, and the same circuit and settings read 107.8 uV worst (53.3 dB) in the single-gain bench run, against 61.9 uV (58.1 dB) here. The integration error is therefore still some tens of uV at these settings, a large share of the 158 uV that 50 dB allows.

The `psrr` bench was later cut to one pair of runs that covers the three gains (cycles 2 and 3 at gain 2, 4 and 5 at gain 1, 6 and 7 at gain 0.5) and fits the error at the worst phase of the tone from two cycles 72 degrees apart. We ran that deck at tt without mismatch, once as signoff runs it (50 mV) and once from a scratch copy with a 25 mV tone. The fitted worst-phase error, in uV:

| Tone | Gain 2 | Gain 1 | Gain 0.5 |
|---|---|---|---|
| 50 mV | 83.4 (55.6 dB) | 56.5 (59.0 dB) | 21.6 (67.3 dB) |
| 25 mV | 32.8 (57.7 dB) | 18.2 (62.8 dB) | 17.2 (63.3 dB) |

At gains 2 and 1 the error grows faster than the tone (2.5 and 3.1 times for twice the tone), so it is the circuit's and not the integrator's. At gain 0.5 both tones read near 20 uV, which is the floor of the integration at these settings, an eighth of the 158 uV that 50 dB allows.

## Not run

- `psrr` with 20 mismatch samples was first left out, because the six-transient deck took more than 30 minutes a sample on one thread. With the two-run deck and the extracted core's fingers merged it takes about 200 s, and the sign-off run named in the README reads at least 52.3 dB at gain 2, 55.4 dB at gain 1 and 58.9 dB at gain 0.5 over the 20 samples.
- `settle_fast` was not run. `startup` was run at tt only, `noise` not at ss_hot, `loop` not at ff_cold, `cmloop` not at ss_cold and ff_cold.
- The crowbar boost's stored level was not measured in the amplify phase. The 0.85 vdd anchor comes from the crowbar's largest gate-to-source voltage in the gate-stress runs (1.58 V at tt, 1.61 V at ff_hot).
- No layout of `wrac_sample` is drawn, so the boost nodes carry estimated strays only.
