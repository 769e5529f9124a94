# WRAC column readout channel

WRAC takes one column's correlated double sample every 200 ns and hands a settled differential voltage to the ADC. The reset and signal levels of the pixel are sampled on two MIM banks, the banks are joined to a fully differential switched-capacitor amplifier, and a crowbar between their bottom plates moves only the difference charge onto the feedback capacitors:

    V(outp) - V(outn) = G (Vreset - Vsignal),   G = C / CF = 0.5, 1 or 2

The amplifier is a two-stage pseudo-differential OTA with no tail source. Stage 1 cancels the input common mode by feedforward, and stage 2 supplies the common-mode feedback for stage 1, so the channel has no switched-capacitor CMFB. The channel contains no logic, so it has no digital flow (no synthesis, no OpenROAD place and route, no static timing). The chip's timing generator drives the phase pins, and static pins select the gain and enable.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, shared with the compression logic |
| `col` | in | column line from the pixel source follower, 0.35 to 1.32 V (the benches drive it from 0.37 V at ss_cold to 1.32 V at ff_hot, where a 1.6 V floating-diffusion reset sits 0.28 V above the column) |
| `vcm` | in | 0.9 V reference from the ADC, used as top-plate clamp level and output common mode |
| `iref` | in | 10 uA into the pin from the chip's reference |
| `en` | in | high: active; low: every branch off, and `iref` is diverted to `vss` |
| `gsel0`, `gsel1` | in | static gain select: 00 gives 0.5, 10 gives 1, 11 gives 2 (01 gives 1.5 and is not supported) |
| `p_rst`, `p_shr_e`, `p_shr`, `p_shs_e`, `p_shs`, `p_top`, `p_amp` | in | phases, active high, full swing on `vdd` |
| `outp`, `outn` | out | differential output, common mode 0.9 V, 0 to +1 V differential full scale, into 2 pF per side |

## Timing

| Phase | 5 MS/s, ns | 10 MS/s, ns | Closed switches |
|---|---|---|---|
| `p_rst` | 0 to 97 | 0 to 47 | each OTA input to its own output, CF output plates to `vcm` |
| `p_shr_e` | 2 to 38 | 1 to 17 | CR top plate to `vcm`, CR boost capacitor to `col` |
| `p_shr` | 2 to 40 | 1 to 18 | CR bottom plate to `col` |
| `p_shs_e` | 44 to 78 | 21 to 37 | CS top plate to `vcm`, CS boost capacitor to `col` |
| `p_shs` | 44 to 80 | 21 to 38 | CS bottom plate to `col` |
| `p_top` | 82 to 198 | 40 to 99 | CR top plate to `inp`, CS top plate to `inn` |
| `p_amp` | 100 to 198 | 50 to 99 | crowbar between the bottom plates, CF output plates to the outputs |

The pixel's reset pulse must end before `p_shr` rises, and its transfer pulse falls at 43 ns (21 ns at 10 MS/s). Each top-plate switch opens 2 ns before its bottom-plate switch.

The ADC's sampling edge must come at 196 ns (97 ns at 10 MS/s), 2 ns before `p_top` and `p_amp` fall, because 0.2 ns of skew between that edge and the falls moves the output by 4 to 5 mV. Its 2 pF per side must be connected through the whole amplify phase up to that edge. The testbench ADC tracks from 0.5 ns, opens its bottom-plate switch at 196 ns and its track switch at 197 ns, so the charge it holds is the output at 196 ns, and every transient figure is read there.

## Requirements on the surroundings

The channel meets its rows only with the following drive, and every testbench uses the worst case of each item.

| Item | Requirement | Testbench |
|---|---|---|
| column current | at least 150 uA | 150 uA from a mirror in the bench pixel |
| pixel follower | gm of at least 1 mS, Vgs at most 0.35 V at 150 uA | native nfet_03v3_nvt, 40/0.65 |
| column line | about 1 pF | 1 pF |
| `vcm` source | at most 50 ohm, with at most 1 nF of decoupling | 50 ohm and 1 nF |
| `iref` | 10 uA sourced into the pin, compliance up to at least 1.2 V | PMOS mirror from `vdd`, 4/2 um |
| ADC load | 2 pF per side | four 0.5 pF MIM units per side |
| phases while `en` is low | every phase held low | phases run on in the `powerdown` bench, which shows why they must not |

The column must settle a falling step of 0.5 V on about 3.1 pF (line, bank and strays) to 0.05% within the 36 ns of `p_shs`. A typical 10 to 20 uA pixel bias slews too slowly for this, which is why the column current and the follower gm are requirements on the pixel. The follower's Vgs limit keeps `col` above 0.35 V for a full-scale signal at the lowest reset level of the floating diffusion (1.2 V). Below 0.35 V the signal bank's bottom plate is pulled under `vss` when the top plates are joined to the OTA.

Each clamp draws a signal-dependent charge from `vcm` (up to about 1 pC at gain 2 after a dark pixel). A source with more resistance, or a large decoupling capacitor behind a slow source, leaves part of that charge as an error in the next sample, which shows as a ghost of the previous pixel.

While `en` is low the outputs are not driven, and a `p_amp` edge lifts the OTA inputs above `vdd` through the CF output plates (2.36 V at ff_hot in the `powerdown` bench). The phases must therefore stay low while the channel is off, since the reset switches' gates would otherwise see more than their 1.98 V rating.

## Changes from the 65 nm video PGA

The OTA keeps the topology of "A 65nm, Low Voltage, Fully Differential, SC Programmable Gain Amplifier for Video AFE" (Linköping University, 2010), Chapter 3. The changes and their reasons are listed below.

| 65 nm video PGA | WRAC | Reason |
|---|---|---|
| 1.2 V supply, 65 nm CMOS | 1.62 to 1.98 V, SKY130 | the sensor SoC's process and supply |
| four gain stages, nested Miller compensation, output source follower (Chapter 5) | two stages, Miller compensation with a nulling resistor, driving the ADC directly | SKY130 devices give more gain per stage at 1.8 V, and a follower would cost headroom for the 1 V full scale |
| 193 MHz bandwidth for video rates (Section 5.8, Table 5.4) | loop crossover of a few tens of MHz (bench `loop`) | 0.1% settling in 80 ns at 5 MS/s needs far less bandwidth |
| switched-capacitor CMFB in the PGA testbench | common-mode feedback from the cascade and from the charge on CF | no clocked CMFB, so no extra phase or charge injection on the outputs |
| sync-tip clamp and line refresh (Sections 4.1 and 4.2) | CDS with a crowbar, top plates joined to the OTA during reset | a pixel's reset and signal levels are sampled 40 ns apart |
| gains 0.5 and 1 | gains 0.5, 1 and 2 from MIM banks | the specification adds gain 2 |
| transmission gates on every sampling switch | bootstrapped NMOS column switches and crowbar, transmission gates elsewhere | a PMOS n-well junction on a bottom node couples the supply into the held sample (42.6 dB of supply rejection, referred to the output, against the 50 dB row) |

The `p_top` phase is new in WRAC. The pfet_01v8 inputs have a threshold near 1 V, so the OTA input common mode V* = vdd - Vsg lies far from `vcm` and moves with process, supply and temperature. Joining the top plates to the OTA while it is still in reset lets the reset loop, not CF, supply the charge that moves them from `vcm` to V*, and the output common mode then returns to the `vcm` stored on CF. Since that charge is taken while the bottom plates float, the sample is held on the bottom nodes. The column switches and the crowbar are therefore bootstrapped NMOS devices, whose channel charge does not follow the column level and which put no supply-tied junction or gate on the bottom nodes, and a deselected bank unit is parked on `vcm`.

We kept `p_top` in reset and took every supply-tied part off the bottom nodes rather than return to classic bottom-plate sampling, where the tops would be joined only after `p_rst` opens. That scheme was built and run too (note "Bottom-plate sampling restored"). Its common-mode kick of (Cb' + Ctp)(V* - vcm) / CF needed a switched capacitor driven from a replica of V*, and it still left 48.4 mV of output CM error against the 50 mV row and 347.6 uV of noise against 350 uV, where the bootstrapped scheme left 36.9 mV and 338.9 uV in the same runs (both noise figures from the estimate of that time, which took design values for the capacitors). Clamping the top plates to the OTA's own reset level V* instead of `vcm` was rejected without a build. V* follows the supply one to one through loop B, so the two clamps, 40 ns apart, would put C / CF times the supply change between them at the output (about 25 mV for the 50 mV tone).

## Power-down and bad inputs

The benches `powerdown`, `overrange` and `supply_vcm` run the channel with `en` low, with an over-range pixel, with `vcm` 50 mV off 0.9 V and with a 100 mV supply step. Their figures are behaviour, not limits, and doc/bad-inputs.md records them at tt, ss_hot and ff_hot with the run that made them. In short:

- With `en` low the channel draws 6 to 12 uA (the phase inverters), and the outputs float at 1.3 to 1.6 V. The first conversion after `en` rises must be discarded (up to 31.5 %FS off at ss_hot), and the second is right within 0.55 %FS.
- `vcm` at 0.85 or 0.95 V moves the output common mode with it (47 to 48 mV for 50 mV) and the full-scale differential output by less than 0.6 mV.
- A floating-diffusion step of 0.7 V (full scale is 0.45 V) clips only at ss_hot, where `outp` reaches the supply, and the next in-range conversion differs by at most 1.0 mV from the same conversion before the overload.
- A 100 mV supply step in the sampling or the amplify phase moves the output read at the ADC edge by at most 0.9 mV.

## Real-number model

model/wrac.sv is a real-number SystemVerilog model of the whole channel for the chip's simulations and for records too long for transistors. It has the channel's pins: the phases, `gsel0`, `gsel1` and `en` as logic, `col`, `vcm` and `vdd` as real inputs, and `outp`, `outn` as real outputs. It reads its parameters from a file written for one corner (`+wrac_params=FILE`, default wrac_params.txt) and stops with an error if the file is missing, if a line is garbled, or if a name is missing, unknown or repeated. `+wrac_noise=0` turns the noise draw off and `+wrac_seed=N` sets its seed. Icarus Verilog (`iverilog -g2012`) and Verilator (`--binary`) both run it.

### Equations

The clamps open on the falling edges of `p_shr_e` and `p_shs_e`, so each bank holds vcm - col of that instant:

    Vr = vcm - col at p_shr_e falling,   Vs = vcm - col at p_shs_e falling

On the rising edge of `p_amp` the banks' difference, with the sampling network's gain and offset, sets the output that the loop aims at, and the cycle's noise is drawn once:

    d  = ks (Vr - Vs) + qs
    VT = -(C / CF) d + n,   n ~ N(0, sigma)
    sigma^2 = 2 k T C / CF^2 + (sigma_ota beta(2) / beta)^2

C is the selected bank (one, two or four units for gains 0.5, 1 and 2) and CF is two units. In the amplify phase the OTA sees the feedback factor times the distance to the target, through a dominant pole with the slew limit on its rate, then the second pole and the nulling zero:

    beta = CF / (C + CF + Cin)
    dx/dt = clamp(2 pi fu / A0 (A0 beta (VT - Vd) - x), -SR, +SR)
    dVd/dt = 2 pi fp2 (x + (dx/dt) / (2 pi fz) - Vd)

so the output settles to A0 beta / (1 + A0 beta) of VT. The output common mode sits at V* in reset and moves to `vcm` with loop B's time constant in the amplify phase, and the supply reaches both outputs through two coefficients:

    Vc = V* (reset),   dVc/dt = (vcm - Vc) / tau_cm (amplify)
    outp, outn = Vc + kc (vdd - vdd_nom) +- (Vd + kd (vdd - vdd_nom)) / 2

With `en` low both outputs are 0 V and the state is cleared. The model integrates in 10 ps steps.

### Parameters and where they come from

The `model` bench (benches/model.tcl, a command bench of signoff/wrac.toml) takes every parameter from the channel at the corner that it runs, with the corner's models and the same netlists as the other benches (the OTA core extracted), and writes them to wrac_params.txt in its run folder.

| Parameter | Symbol | Source |
|---|---|---|
| `vdd_nom`, `temp_c` | vdd_nom, T | the corner |
| `unit_cap` | C / units | admittance of one bank unit at 1 MHz (benches/model_params.spice) |
| `a0` | A0 | reset-phase differential loop gain by double injection at the o1 nodes, from its low-frequency end (gain and dominant pole from the first point and the first point 10% lower) |
| `in_cap` | Cin | amplify-phase loop gain at gain 2 over A0 gives beta, and beta gives Cin |
| `unity_hz` | fu | A0 times the amplify-phase loop's dominant pole |
| `pole2_hz`, `zero_hz` | fp2, fz | least-squares fit of the amplify-phase loop's magnitude and phase within a factor of 4 of crossover (a negative zero lies in the right half plane) |
| `slew` | SR | steepest differential output edge of a half-scale step at gain 2 (benches/model_transfer.spice) |
| `cm_tau` | tau_cm | 1 / (2 pi f) at the crossover of loop B in the amplify phase, by double injection at `x1` |
| `reset_cm` | V* | input common mode of the operating point in reset |
| `sample_gain`, `sample_offset` | ks, qs | a dark cycle and a half-scale cycle at gain 2: the held difference (output at the ADC edge over the closed-loop gain) against vcm - col at the clamp edges |
| `noise_ota` | sigma_ota | reset-phase held noise and amplify-phase noise of benches/noise.spice at the corner's temperature, without the banks' kT/C, which the model adds itself |
| `supply_diff`, `supply_cm` | kd, kc | ac transfer from `vdd` to the differential and common-mode output at 1 MHz in the amplify phase, without mismatch |

The measurements live in benches/model_measure.tcl and are tested with known answers by tests/test_model_measure.tcl. The model itself is tested by tests/model_tb.sv through tests/test_model.tcl: ideal parameters give exactly G (Vreset - Vsignal) at each gain for full-scale and 4 mV inputs, A0 = 1000 gives the expected gain error with and without Cin, a slew-limited step ramps at the set rate, `en` low holds the outputs at ground, and every kind of bad parameter file stops the run. Further cases hold the samples to the falling early phases and to `vcm` at those edges, ks and qs of both signs to G (ks Vcds - qs), a supply step to kd and kc, the output CM to its tau_cm step, the first nanoseconds of a step to the closed-form response with a zero in either half plane, and the spread of 1000 conversions to the noise sigma above.

### Agreement with the transistors

The bench then runs the transistor settle deck (benches/settle.spice), replays its recorded pins (`col`, `vcm`, `vdd`, `en`, the gain pins and the phases) into the model through model/replay_tb.sv with the noise off, and prints `error_mv`, the difference of the two differential outputs 80 ns after the amplify edge. Every deck that the bench runs gets the corner's parameters after its own, because ngspice keeps the last value of a parameter. The bench prints the supply of each deck (`model_params_vdd_v`, `model_transfer_vdd_v`, `model_noise_vdd_v`, `model_settle_vdd_v`) and stops with an error when one differs from the corner's.

### Parameters at each corner

The table is printed by `tclsh model/params_table.tcl build/signoff/wrac tt ss_cold ss_hot ff_cold ff_hot` from the parameter files of the `model` bench in the CI run of commit 6e5c415 (`signoff run signoff/wrac.toml`, the OTA core extracted, the sampler and bias schematic). Each corner ran at its own supply. V* moves with the supply and the temperature, from 0.57 V (ss_cold) to 1.10 V (ff_hot). At ss_cold the fit of the amplify-phase loop gives a negative Cin (-30 fF), which is not a physical stray: beta there comes out slightly above CF / (C + CF), and the model then settles a little further than the transistors would with a real Cin. The agreement at that corner is still 0.09 mV.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| supply (`vdd_nom`) | V | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| temperature (`temp_c`) | C | 27 | 0 | 85 | 0 | 85 |
| bank unit (`unit_cap`) | fF | 499.9 | 564.1 | 564.1 | 439.6 | 439.6 |
| OTA DC gain A0 (`a0`) | dB | 75.5 | 77.2 | 71.9 | 76.7 | 70.5 |
| input stray Cin (`in_cap`) | fF | 310.4 | -30.05 | 344 | 307.9 | 354 |
| OTA unity-gain frequency fu (`unity_hz`) | MHz | 71.65 | 50.07 | 52.95 | 89.07 | 80.26 |
| second pole fp2 (`pole2_hz`) | MHz | 119.5 | 119.5 | 103.4 | 94.95 | 109 |
| nulling zero fz (`zero_hz`) | MHz | 89.06 | 108.9 | 71.37 | 86.26 | 96.49 |
| slew rate SR (`slew`) | V/us | 243.3 | 251.3 | 170.6 | 295.1 | 168.1 |
| loop B time constant (`cm_tau`) | ns | 35.33 | 55.29 | 72.46 | 28.27 | 29.16 |
| V* in reset (`reset_cm`) | V | 0.8011 | 0.5666 | 0.6999 | 0.9616 | 1.103 |
| sampled-charge gain ks (`sample_gain`) |  | 0.9984 | 0.9976 | 0.9978 | 0.9986 | 0.9985 |
| sampled-charge offset qs (`sample_offset`) | mV | 0.005792 | -0.054 | -0.0321 | 0.03635 | -0.007297 |
| OTA output noise at gain 2 (`noise_ota`) | uV | 260 | 220.7 | 251.8 | 275.3 | 304.4 |
| vdd to differential output kd (`supply_diff`) | dB | -61.9 | -63.8 | -64.4 | -60.6 | -60.9 |
| vdd to output CM kc (`supply_cm`) | dB | 1.8 | 0.6 | 0.8 | 2.2 | 2.1 |

### Agreement at each corner

The table is printed by `tclsh model/agreement_table.tcl build/signoff/wrac tt ss_cold ss_hot ff_cold ff_hot` from the same runs. It gives the supply that the four decks of each run used and the differential outputs 80 ns after the amplify edge, against the 2 mV of the `model` row.

| Corner | Supply, V | Transistors, V | Model, V | error_mv |
|---|---|---|---|---|
| tt | 1.80 | 1.017398 | 1.017443 | 0.046 |
| ss_cold | 1.62 | 1.014210 | 1.014298 | 0.088 |
| ss_hot | 1.62 | 1.014936 | 1.015507 | 0.571 |
| ff_cold | 1.98 | 1.012873 | 1.012966 | 0.093 |
| ff_hot | 1.98 | 1.011880 | 1.012565 | 0.685 |

The model reads high at every corner, by 0.05 to 0.69 mV.

### Records on the model

`make frame` runs a frame of 65 column values from dark to full scale through the model at each gain and corner, with the noise off and on, and doc/frame-record.md keeps the result. With the noise off the model's gain error is -0.08 to -0.31 %FS and its INL is zero, since the model is linear in its input. With the noise on the INL is 0.03 to 0.11 %FS. The record in doc/frame-record.md was made from the model runs of the CI run of commit 6e5c415.

## Layout

The OTA core is drawn by two Magic Tcl scripts (layout/wrac_cmff.tcl, layout/wrac_out.tcl) from the kit's device generators, extracted with capacitance only, and simulated in the channel in place of its schematic. `make layout` draws both cells into build/ and extracts them. The sampler and the bias tree are simulated as schematics with estimated wire loads.

| Cell | Area | Extracted wiring capacitance (`CELL.wiring_fF`) | Matching |
|---|---|---|---|
| `wrac_cmff` | 5810 um2 | 968 fF | input pair interdigitated in a centre-symmetric order with dummies at both ends in one ring and n-well; z diodes, pull mirrors and CM copies interleaved in mirrored order |
| `wrac_out` | 18170 um2 | 1582 fF | drivers and loads interdigitated with dummies; CC units of the two sides in mirrored columns; RZ from the kit's high-resistance poly |

The figures come from `signoff run signoff/wrac_cmff.toml` and `signoff run signoff/wrac_out.toml` in the CI run of commit 6e5c415, which pass DRC and LVS. The layout plots were made again from the cells drawn at that commit. The plots doc/wrac_cmff_layout.png and doc/wrac_out_layout.png are made by layout/layout_png.py from the GDS that signoff writes.

![wrac_cmff](wrac_cmff_layout.png)
![wrac_out](wrac_out_layout.png)

## Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and each must turn a passing item into a failing one. The first lines of each patch say that it is a deliberate test bug.

| Patch | Slip | Configuration | Caught by |
|---|---|---|---|
| tests/faults/miller_wrong_side.patch | the p-side Miller branch (CC and RZ) returns to `o1n`, in the schematic and the layout script alike | signoff/wrac.toml | `phase_margin` |
| tests/faults/cs_unit_left_out.patch | the second 0.5 pF unit of the CS bank's gain-1 pair is left out | signoff/wrac.toml | `gain_error` (-14.6% at tt) |
| tests/faults/input_dummy_live.patch | a dummy of the stage-1 input pair is drawn as a working unit | signoff/wrac_cmff.toml | LVS |

The bank fault also moves the model. Run on a patched copy with `signoff sim signoff/wrac.toml model --corner tt`, the model bench prints a sampled-charge gain `model_sample_gain` of 0.85643 in place of 0.99881 and an offset `model_sample_offset_mv` of -3.109 in place of 0.089, and the model still follows the transistors (0.41 mV), so the fault is caught by the gain row and shows in the model's parameters.

## Results

The table gives every row with its worst figure over the five corners (and over the 20 mismatch samples where a row has them), the corner that gave it and the margin to its limit. The channel rows come from `signoff run signoff/wrac.toml` in the CI run of commit 6e5c415, with the OTA core (`wrac_cmff`, `wrac_out`) as its extracted layout (capacitance only) and the sampler and the bias tree as schematics with estimated wire loads. The two block rows come from `signoff run signoff/wrac_cmff.toml` and `signoff run signoff/wrac_out.toml` in the same run, on the extracted blocks alone. The noise row is an estimate from .noise plus the sampled kT/C of the banks, with the capacitors read from the netlist at each corner. The README gives the same run as signoff prints it, with each row's least and greatest figure.

| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| `settle` | at most 80 ns | 78.02 ns | ss_hot | 1.98 ns | extracted OTA core, schematic sampler and bias |
| `gain_error` | at least -1, at most 1 % | -0.6745 % | ss_hot | 0.326 % | extracted OTA core, schematic sampler and bias |
| `phase_margin` | at least 50 deg | 59.165 deg | ff_hot | 9.16 deg | extracted OTA core, schematic sampler and bias |
| `cm_stability` | at least 45 deg | 97.315 deg | ff_hot | 52.3 deg | extracted OTA core, schematic sampler and bias |
| `psrr` | at least 50 dB | 55.796 dB, output-referred | tt sample 16 | 5.8 dB | extracted OTA core, schematic sampler and bias |
| `psrr_corners` | at least 50 dB | 56.05 dB, output-referred | tt | 6.05 dB | extracted OTA core, schematic sampler and bias |
| `output_cm` | at most 50 mV | 32.889 mV | ff_hot | 17.1 mV | extracted OTA core, schematic sampler and bias |
| `noise` | at most 350 uV | 339.39 uV | ff_hot temp=85 | 10.6 uV | extracted OTA core, schematic sampler and bias |
| `power` | at most 4.5 mW | 4.3237 mW | tt | 0.176 mW | extracted OTA core, schematic sampler and bias |
| `function_tt` | at most 2 %FS | 0.50904 %FS | tt | 1.49 %FS | extracted OTA core, schematic sampler and bias |
| `function` | at most 2 %FS | 0.73472 %FS | ss_hot | 1.27 %FS | extracted OTA core, schematic sampler and bias |
| `startup` | at most 1000 ns | 190.22 ns | ss_cold | 810 ns | extracted OTA core, schematic sampler and bias |
| `model` | at most 2 mV | 0.6851 mV | ff_hot | 1.31 mV | model against transistors, extracted OTA core |
| `dc_gain` (stretch) | at least 60 dB | 70.509 dB | ff_hot | 10.5 dB | extracted OTA core, schematic sampler and bias |
| `settle_10ms` (stretch) | at most 40 ns | 77.589 ns | ss_hot | -37.6 ns, missed | extracted OTA core, schematic sampler and bias |
| `offset` (stretch) | no limit | -10.608 mV | tt, 3sigma of 20 samples | no limit | extracted OTA core, schematic sampler and bias |
| `fullscale_sweep` | at most 2 %FS | 0.66914 %FS | ss_hot | 1.33 %FS | extracted OTA core, schematic sampler and bias |
| `small_cds` | at least -2, at most 2 % | -0.75981 % | ss_hot | 1.24 % | extracted OTA core, schematic sampler and bias |
| `small_cds_fullscale` | at most 2 %FS | 0.695 %FS | ss_hot | 1.31 %FS | extracted OTA core, schematic sampler and bias |
| `gate_stress` | at most 1.98 V | 1.828 V | ff_cold | 0.152 V | extracted OTA core, schematic sampler and bias |
| `stage1_gain` (signoff/wrac_cmff.toml) | at least 24.5 dB | 36.201 dB | ff_hot | 11.7 dB | extracted `wrac_cmff` |
| `swing_gain_loss` (signoff/wrac_out.toml) | at most 4 dB | 4.4786 dB | ss_cold | -0.479 dB, missed, out of reach | extracted `wrac_out` |

`swing_gain_loss` is the one unmet row. It stays open in signoff/pending, out of reach after three recorded attempts, since the longer drivers that meet it put the noise row at 359 to 385 uV (note "Stage 2: gain lost at full-scale output swing at ss_cold"). The stretch row for 10 MS/s settling is missed and gates nothing. Settling (2.0 ns), noise (3%) and supply rejection on the worst mismatch sample (5.8 dB) have the smallest margins. The noise margin stays under the 5% we aimed for after three recorded attempts (note "Noise: held charge and kT/C from the capacitances at the corner").

The `psrr` bench gives 20 log10 of the 50 mV, 1 MHz tone on `vdd` over the differential output error that it causes, one figure a gain, and each supply-rejection row keeps the lowest. The two rows' figures and margins in the table are therefore referred to the output. Referred to the input, each gain's figure is 20 log10 G above its output-referred figure. It is 6 dB higher at gain 2, the same at gain 1 and 6 dB lower at gain 0.5, and the input-referred worst case of each row lies at gain 0.5. The figure of each gain in the CI run of commit 6e5c415 is not at hand, since the table keeps each row's lowest, so no input-referred figure is quoted.

### Plots

`make plots` runs the four `signoff sim` runs below into build/plots/ and draws each plot from its run with doc/plots/datasheet_plots.py. The plots in doc/ were made by `make plots` at commit fde2151, whose circuits and benches are those of the table above. In every run the OTA core is its extracted layout (capacitance only, parallel fingers merged), and the sampler and the bias tree are schematics. The script reads this from the netlists that the run simulated and prints it in the caption, with the bench and the corner. The figures in the titles are those that benches/measure.tcl printed for the run, and the loop curve is the loop gain that the same script forms from the bench's injection ratios.

| Plot | Run | Contents |
|---|---|---|
| settle_ss_hot.png | `signoff sim signoff/wrac.toml settle --corner ss_hot` | differential output of the full-scale step at gain 2 from the amplify edge at 300 ns past the read point 96 ns later, the run with every phase held from 1 ns before the read, the 0.1% band around the settled value at the end of that run, and the settling time that the bench prints (78.02 ns, shown as 78.0 ns) |
| loop_tt.png | `signoff sim signoff/wrac.toml loop --corner tt`, its gain-2 amplify-phase case | differential loop gain and phase in the amplify phase at gain 2, with the crossover (20.752 MHz) and the phase margin (93.412 deg) that the bench prints for that case, shown as 20.8 MHz and 93.4 deg |
| noise_density_hot.png | `signoff sim doc/plots/plots.toml noise_density --corner tt --at temp=85` | differential output noise density in the amplify phase at gain 2, set up as in the `noise` bench, whose amplify-phase term at tt it reproduces (207.8 uV rms) |
| output_cm_sweep.png | `signoff sim signoff/wrac.toml cmsweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` | output common mode minus 0.9 V at the ADC's sampling edge against the pixel reset level, at each gain and corner |

The noise plot shows one term of the noise row only. The row also counts the sampled kT/C of the banks and the noise held when `p_rst` opens.

![settling at ss_hot](settle_ss_hot.png)
![loop gain at tt](loop_tt.png)
![output noise density at 85 C](noise_density_hot.png)
![output common mode over the reset-level sweep](output_cm_sweep.png)
