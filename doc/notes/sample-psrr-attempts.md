# Supply rejection and gain error of the sampler

The bottom nodes of CR and CS float from their own isolation instant (40 ns and 80 ns) until the crowbar, and after `p_top` they carry the sample. A supply tone therefore reaches the differential output through anything that puts vdd-dependent charge on one bottom node and not on the other, and through anything that makes the column level itself depend on vdd at the two instants. The `psrr` row asks for 50 dB at tt on the worst of 20 mismatch samples. The `gain_error` row asks for ±1% at gain 2 at every corner. Every figure below is from the schematic.

## The bench figure is numerical

With its own settings (`reltol=1e-4`, no maximum step) the `psrr` bench cannot resolve 50 dB. We ran the bench deck with a 1 nV tone in place of 50 mV:

| Circuit | Largest output change, 1 nV tone | `psrr_db` of the bench, tt, no mismatch |
|---|---|---|
| original | 1.29 mV | 25.2 dB |
| final | 2.71 mV | 22.3 dB |

The error appears at the bench pixel's floating diffusion, which settles up to 1.4 mV differently in the two runs after the reset and transfer pulses. A 0.16 mV output error is 50 dB, so the bench reports its own integration error, and a circuit change can move the reading either way by changing the time steps.

We measured the sampler in a scratch copy of the bench with `reltol=1e-6` and a 0.03 ns maximum step. Two settings (`1e-6` with 0.03 ns, `1e-7` with 0.02 ns) agree within 0.04 mV on the same circuit, and the harmonics that are not at the tone fall to 0.03 mV. Runs at `reltol=1e-5` and 0.05 ns still carried 0.3 to 0.4 mV of noise, so figures taken that way are marked below as coarse. Unless stated otherwise, the dB figures in this note come from the fine scratch deck at tt without mismatch, and are the worst of the five cycles as in the bench.

## Paths found

- **Pixel transfer.** The transfer pulse starts 1.4 ns after `p_shr` falls, while the column is still recovering from the CR switch's release. The NMOS half of that release scales with vdd, and FD takes part of the column slope when the transfer gate closes. A 10 mV DC supply step moved the column CDS difference by -0.83% of the step and the output by -1.0% (tt, 0.22 V signal). With the transfer pulse moved to 51.4 ns in the scratch deck the output moved by +4.4% instead, which confirms the path.
- **Bottom-node junctions.** The n-well junctions of the PMOS devices on the bottom nodes (col switch, ties, crowbar) couple vdd into each bank from its own isolation instant, so a supply change between 40 ns and 80 ns lands on CR alone. We measured it with a 10 mV supply step in the second cycle, once at 15 ns (before both samples) and once at 60 ns (between them), and took the change of the bottom-node difference at 96.5 ns. The hold window adds 2.5% of the step in the original netlist and 1.2% in the final one. With the col PMOS n-wells moved to `vcm` as a diagnostic, the final netlist drops to 0.19%, so the col PMOS is now almost all of what is left. Most of it is the gate-edge sidewall (0.24 fF/um over 48 um), which does not shrink with the drain area.
- **Gate overlap of devices driven from vdd.** The crowbar PMOS's gate (`p_amp_b`) sits at vdd through the whole hold, on both bottom nodes. The PMOS clamps and col switches have overlap only (0.02 fF/um), and their gates reach vdd after isolation, so we expect no vdd term from them.

## Attempts

| # | Change | `psrr`, dB | `gain_error`, % (corners) | Other rows |
|---|---|---|---|---|
| 0 | original | 38.2 (bench 25.2) | -0.37 (ss_cold) to +1.04 (ff_hot) | |
| 1 | n-wells of the bottom-node PMOS devices on `vcm` | 40.4, coarse | +0.19 (ff_hot) to +1.04 (ff_cold) | not run |
| 2 | 1, bottom dummies 20/0.35 | 44.0, coarse | -0.37 (ff_hot) to +0.45 (tt) | `fullscale_sweep` 20.1 %FS and `output_cm` 49.5 mV at ff_hot |
| 3 | bottom dummies removed | 32.6, coarse | +2.84 at tt | |
| 4 | col PMOS with the bank node on its inner drain strips | 38.6, coarse | -0.38 (ss_cold) to +1.05 (ff_hot) | |
| 5 | 4, bottom dummies 19/0.35 | 40.2 | -0.74 (ss_cold) to +0.64 (ff_hot) | |
| 6 | 5, column-side NMOS dummies 16/0.15 | 39.5 | -0.77 (ss_cold) to +0.64 (ff_hot) | `output_cm` 36.3 mV at ff_hot |
| 7 | 6, crowbar NMOS alone (12/0.15), tie PMOS 1 um | 40.9 | -0.82 (ss_cold), +0.66 (ff_hot), two corners run | `output_cm` 13.1 mV at ff_hot |
| 8 | 7, column-side dummies 12/0.15 | 43.0 | -0.82 (ss_cold) to +0.65 (ff_hot) | `function` 0.93 %FS at ss_cold |
| 9 | 8, bottom dummies 18.5/0.35 (final) | 42.6 (bench 22.3) | -0.75 (ss_cold) to +0.71 (ff_hot) | see below |
| 10 | 9, col PMOS 32/0.35 | 43.3 | -1.06 (ss_cold) to +0.11 (ff_hot) | `fullscale_sweep` 1.82 %FS at ss_cold |

Attempts 1 and 2 were dropped, because the junctions to a well on `vcm` are forward biased whenever a bottom node sits above 0.9 V, and at the top of the column range this wrecks the sample. Attempt 3 only showed that the dummy is worth about -2.2% of gain error. A scratch run with the col NMOS gates held at a fixed 1.8 V level (a behavioural source, diagnostic only) gave 34.6 dB, coarse, so the NMOS release alone does not explain the error. In the DC supply test the column-side dummy moved the output sensitivity from -1.0% (no dummy) through -0.33% (12/0.15) to +0.36% (20/0.15).

## Final state

The final netlist keeps the sampling scheme. It changes only devices:

| Device | Before | After |
|---|---|---|
| `xcol_r_p`, `xcol_s_p` | bank node on the outer strips (13.92 um2) | bank node on the four inner drain strips (6.96 um2) |
| `xdum_r`, `xdum_s` | 16/0.35 | 18.5/0.35 |
| `xcdum_r`, `xcdum_s` | none | 12/0.15 NMOS on `col`, gate `p_shr_b` or `p_shs_b` |
| `xbar_n`, `xbar_p` | 8/0.15 NMOS and 16/0.35 PMOS | 12/0.15 NMOS alone |
| `xtie_*_p` | 4/0.35 | 1/0.35 |

| Row | Bench | Corners run | Result |
|---|---|---|---|
| `gain_error` | `gain` | all five | -0.75% (ss_cold) to +0.71% (ff_hot) |
| `function` | `func` | all five | at most 0.87 %FS (ss_cold), was 1.08 %FS (ff_hot) |
| `output_cm` | `cmsweep` | all five | at most 13.0 mV (ff_hot), was 35.7 mV |
| `fullscale_sweep` | `cmsweep` | all five | at most 1.64 %FS (ss_cold), was 1.24 %FS |
| `psrr` | `psrr`, 20 samples | tt | 19.3 dB (sample 10) to 31.9 dB, set by the bench's numerical error |
| `psrr` | fine scratch deck, no mismatch | tt | 42.6 dB |

The `settle`, `settle_fast`, `noise`, `loop`, `cmloop` and `startup` benches were not run.

## What is left

At tt the fine deck still shows 0.39 mV of output error at the tone, which is 42.6 dB. Mismatch adds little: samples 10 and 3 (the bench's worst and an ordinary one) read 42.5 dB and 43.2 dB in the fine deck, against 38.1 dB and 37.5 dB for the original netlist.

The supply moves by up to 12.5 mV between the two sampling instants, so the col PMOS junction alone (about 1% of the step, doubled by the gain) leaves about 0.25 mV at the output. 50 dB needs less than 0.16 mV in all. A 32 um col PMOS gave 43.3 dB, but it moved the gain error to -1.06% at ss_cold and `fullscale_sweep` to 1.82 %FS there, so we kept 48 um. We see no further device-level step that reaches 50 dB. The options below change the scheme or the bench, and each needs review:

- an n-well bias for the col PMOS devices that is quiet and above the highest column level, in place of vdd;
- a col switch without a PMOS on the bottom node, such as a bootstrapped NMOS;
- transfer timing in the bench pixel that leaves the column settled after `p_shr` falls.

The `psrr` bench now runs at `reltol=1e-6` with a 30 ps maximum step, as the scratch deck did. On the final netlist it reads 41.3 to 44.1 dB over the 20 mismatch samples at tt (sign-off run at commit d395210, schematic), so the row stays open.

The next step changed the scheme, with a bootstrapped column switch and crowbar (note: Bootstrapped column switch with the tops joined in reset).
