# WRAC

WRAC is the column readout channel of an image sensor on SKY130. Every 200 ns it takes one column's correlated double sample from the pixel and hands a settled differential voltage to the ADC, with a gain of 0.5, 1 or 2 set by pins. It is a fully differential switched-capacitor amplifier around a pseudo-differential OTA with no tail source, common-mode feedforward in the first stage and common-mode feedback from the cascaded second stage. The datasheet and the design review are in doc/.

## Block diagram

```
                 wrac_sample                                   wrac_cmff      wrac_out
        +---------------------------------------+
 col ---+-- p_shr --- CR bank --- p_top --------+-- inp --+-- stage 1 --o1p-- stage 2 --+-- outp
        |              | clamp to vcm           |         |   CMFF      |     CMFB, CC |
        |          crowbar (p_amp)              |  CF, reset switches   o1n    with RZ   |   2 pF
        |              |                        |         |             |              |   ADC
        +-- p_shs --- CS bank --- p_top --------+-- inn --+-- stage 1 --o1n-- stage 2 --+-- outn
                       | clamp to vcm                          ^  x1 (loads), y2 (CMFB)
 vcm ------------------+ (clamps, CF reset)                    |
 iref ------------------------------------------------ wrac_bias (pb, nb)
```

| Block | File | Contents |
|---|---|---|
| `wrac_sample` | circuits/wrac_sample.spice | CR and CS banks, CF, switches, crowbar, local inverters for the switch complements |
| `wrac_cmff` | circuits/wrac_cmff.spice | stage 1: pfet_01v8 inputs, diode loads, CM feedforward, stage-1 CMFB devices |
| `wrac_out` | circuits/wrac_out.spice | stage 2: NMOS drivers, PMOS loads, CM detector for stage 1, Miller CC with RZ |
| `wrac_bias` | circuits/wrac_bias.spice | mirror tree from `iref`, power-down |
| `wrac` | circuits/wrac.spice | top level, instances only |

`wrac_cmff` and `wrac_out` are drawn by the Magic Tcl scripts layout/wrac_cmff.tcl and layout/wrac_out.tcl from the kit's device generators. The channel is simulated with their extracted netlists (capacitance only) and with the sampler and bias tree as schematics.

## Terms

| Name | Meaning |
|---|---|
| CR | reset bank: the 0.5 pF MIM units that sample the pixel's reset level on the `inp` side (2, 1 or 0.5 pF by gain) |
| CS | signal bank: the same units on the `inn` side, for the pixel's signal level |
| CF | feedback capacitor of each side, two 0.5 pF units, so the gain is CR / CF |
| `p_rst` | reset: each OTA input joined to its own output, CF's output plate on `vcm` |
| `p_shr_e`, `p_shr` | reset-level sample: CR's top plate clamped to `vcm` and its bottom plate on `col`, and the early phase opens first |
| `p_shs_e`, `p_shs` | signal-level sample, the same for CS |
| `p_top` | the top plates of CR and CS joined to the OTA inputs |
| `p_amp` | amplify: the crowbar joins the bottom plates and CF's output plate moves to the output |
| tt | typical devices, 1.8 V, 27 C |
| ss_cold, ss_hot | slow devices, high resistors and capacitors, 1.62 V, at 0 C and 85 C |
| ff_cold, ff_hot | fast devices, low resistors and capacitors, 1.98 V, at 0 C and 85 C |

The phase instants are in the datasheet (section "Timing").

## Results

The table below is the report of `signoff run signoff/wrac.toml` in the CI run (`.ci/run` on a clean clone) of commit 6e5c415, SIGNOFF PASS with both planted circuit faults caught. The OTA core (`wrac_cmff`, `wrac_out`) ran as its extracted layout (capacitance only, parallel fingers merged) in every row at every corner, and the sampler and the bias tree ran as schematics with estimated wire loads. signoff labels such a row "on the schematic", because two of the four blocks have no layout. "Worst" is the worst value over the five corners (and over the 20 mismatch samples where a row has them), and "Where" names the corner that gave it. Supply rejection is judged twice, over 20 mismatch samples at tt and with nominal devices at every corner. Each bench run gives one figure a gain, and the row keeps the lowest. The noise row is an estimate from .noise in the reset and amplify phases plus the sampled kT/C of the banks, with the bank, CF and the summing-node strays read from the netlist at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.1% settling of a full-scale 1 V differential step at gain 2 | at most 80 | 78.02 | ns | ss_hot | 49.029 | 78.02 | met on the schematic |
| gain error at gain 2 | at least -1, at most 1 | -0.6745 | % | ss_hot | -0.6745 | -0.44733 | met on the schematic |
| differential loop phase margin, reset and amplify phases, every gain | at least 50 | 59.165 | deg | ff_hot | 59.165 | 93.793 | met on the schematic |
| phase margin of each common-mode loop, reset and amplify phases | at least 45 | 97.315 | deg | ff_hot | 97.315 | 151.31 | met on the schematic |
| differential rejection of a 1 MHz supply tone, worst mismatch sample | at least 50 | 55.796 | dB | tt sample 16 | 55.796 | 71.909 | met on the schematic |
| differential rejection of a 1 MHz supply tone at every corner and gain, nominal devices; the row psrr holds the fixed-seed mismatch run, which signoff runs at the typical corner | at least 50 | 56.05 | dB | tt | 56.05 | 71.416 | met on the schematic |
| output common mode away from 0.9 V over the pixel reset-level sweep | at most 50 | 32.889 | mV | ff_hot | 0.1119 | 32.889 | met on the schematic |
| output noise at gain 2, estimate from .noise plus sampled kT/C | at most 350 | 339.39 | uV | ff_cold temp=85 | 284.45 | 339.39 | met on the schematic |
| supply power over a full conversion cycle | at most 4.5 | 4.3237 | mW | tt | 4.3237 | 4.3237 | met on the schematic |
| worst output error of a multi-cycle record over all gains, typical corner | at most 2 | 0.50904 | %FS | tt | 0.010263 | 0.50904 | met on the schematic |
| worst output error of a multi-cycle record over all gains | at most 2 | 0.73472 | %FS | ss_hot | 0.003211 | 0.73472 | met on the schematic |
| time from enable or supply ramp to a settled operating point | at most 1000 | 190.22 | ns | ss_cold | 129.6 | 190.22 | met on the schematic |
| model against transistors, settled differential output at 80 ns | at most 2 | 0.6851 | mV | ff_hot | 0.0458 | 0.6851 | met on the schematic |
| open-loop differential DC gain | at least 60 | 70.509 | dB | ff_hot | 70.509 | 77.148 | met on the schematic (stretch) |
| 0.1% settling of the full-scale step in the 10 MS/s timing | at most 40 | 77.589 | ns | ss_hot | 48.809 | 77.589 | missed on the schematic (stretch) |
| output-referred differential offset before trim, mean and 3 sigma | no limit | -10.608 | mV | tt, 3sigma of 20 samples | -10.608 | 8.7139 | measured on the schematic (stretch) |
| full-scale differential error at both ends of the pixel reset-level sweep, every gain | at most 2 | 0.66914 | %FS | ss_hot | 0.04302 | 0.66914 | met on the schematic |
| gain error of a 4 mV CDS read against the dark cycle before it, both ends of the pixel reset-level sweep, every gain: 1% of the gain row plus 1% for the level-dependent charge injection of the column switch at a few mV | at least -2, at most 2 | -0.75981 | % | ss_hot | -0.75981 | 0.34141 | met on the schematic |
| full-scale differential error in the small-CDS record, same bound as the function row | at most 2 | 0.695 | %FS | ss_hot | 0.05413 | 0.695 | met on the schematic |
| largest magnitude of a gate-to-source or gate-to-drain voltage of the boosted column switches and crowbar, full-scale and dark cycles at a 1.6 V reset level; the devices are rated for 1.98 V | at most 1.98 | 1.828 | V | ff_cold | 1.4579 | 1.828 | met on the schematic |

Every row of the specification is met, the model row included: the real-number model (model/wrac.sv) takes its parameters from the channel at each corner, runs each corner at its own supply, and agrees with the transistors within 0.69 mV at 80 ns after the amplify edge (ff_hot). The stretch row for 10 MS/s settling is missed (77.6 ns against 40 ns, now read against the settled output) and gates nothing.

The margins are thin in three rows. Settling keeps 2.0 ns at ss_hot, supply rejection 5.8 dB on the worst mismatch sample, and noise 10.6 uV (3%) at ff. Both supply-rejection rows, 55.796 dB (`psrr`) and 56.05 dB (`psrr_corners`), and their margins are referred to the output. Referred to the input, gain 0.5 reads 6 dB below its own output-referred figure (section "Measurements"), and the worst case of each row lies at gain 0.5. The figure of each gain in that run is not at hand, since the table keeps each row's lowest, so no input-referred figure is quoted. The noise estimate with the capacitances at the corner first read 376 uV at ff, and the OTA was reworked to meet it (note "Noise: held charge and kT/C from the capacitances at the corner"). Three recorded attempts did not reach a 5% noise margin without breaking settling or the common-mode loops.

The drawn blocks have their own configurations: `signoff run signoff/wrac_cmff.toml` passes DRC, LVS and its stage-1 gain row (at least 36.2 dB), and catches the planted layout fault. `signoff run signoff/wrac_out.toml` passes DRC and LVS, and its stage-2 row, the gain lost at full-scale swing, is missed at ss_cold (4.48 dB against 4 dB). Three recorded attempts (doc/records/swing-attempt-1.md to swing-attempt-3.md, and the note "Stage 2: gain lost at full-scale output swing at ss_cold") met 4 dB only with longer drivers, which broke the channel's noise row, so signoff accepts the row as out of reach and it stays in signoff/pending with its best figure.

signoff/pending also lists the sampler's device overstress: the boost circuits' start and follower devices reach 2.1 to 2.2 V at the switch edges at ff, the OTA inputs rise above the supply if the phases run while `en` is low, and a saturated pixel at gain 2 lifts a CF plate to 2.17 V at ff_cold. A repair was built and run but not kept (note "Sampler overstress: a repair that was not kept"). The datasheet (doc/datasheet.md) gives each row with its margin, and the shortest bench of each block was also run at the range crossings outside CI (`make crossings`, recorded in "Range crossings", before the changes above).

## Use

On a fresh machine with the tools listed below, two commands cover the work:

    make demo    # four pixels through the channel at tt; prints the outputs and writes build/demo/cycle.png
    make test    # model and measurement tests, draws and extracts the OTA core, signoff run on every configuration, then the open items

`make demo` needs only ngspice, the PDK and the Debian package python3-matplotlib. `make test` needs every tool in the table below, and .ci/run installs the Debian packages among them (make, patch, tcl, python3-matplotlib).

`make frame` runs the full-frame linearity record on the real-number model at each corner's parameters (outside CI, a few minutes), and `make crossings` runs the shortest bench of each block at the range crossings.

The plot doc/demo_cycle_tt.png is a copy of what `make demo` wrote at commit fde2151, from the schematic netlists at tt (the demo simulates the OTA core from its schematic, not its extraction). It shows the column line and both outputs over a settling cycle, a dark pixel and pixels at a third, two thirds and all of full scale.

`make plots` draws the datasheet plots outside CI. It runs four `signoff sim` runs into build/plots/ with the extracted OTA core and writes the PNG files in doc/ (datasheet, section "Plots").

`make test` is what CI runs (.ci/run, which first installs the Debian packages it needs). Its verdict is the last line of each `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints.

## Measurements

The benches' decks print no figures of their own. Each writes the vectors that its figures need into its run folder with `wrdata`, and signoff then runs `tclsh benches/measure.tcl BENCH` as the bench's post script, which prints the figures under the names that the rows judge. The block configurations signoff/wrac_cmff.toml and signoff/wrac_out.toml do the same, and crossings/crossings.toml takes the benches of signoff/wrac.toml as they are. The same procedures can be run by hand on any files of the same form (`tclsh benches/measure.tcl settle build/.../settle_wave.txt`).

| Measurement | Rule |
|---|---|
| settling | last crossing of a band of 0.1% of the settled value, which is the end of a second run of the same step with the amplify phase held on from just before the read instant. The held run must match the normal run up to the read instant and stop moving over its last 100 ns, and the figure may lie past the read instant |
| power | trapezoidal mean of the supply power over the window |
| gain and offset | line through two CDS points, with the gain error taken against the bench's nominal gain of 2 |
| phase margin and crossover | loop gain from Middlebrook's double injection, T = (tv ti - 1) / (tv + ti + 2), read at its first falling unity crossing with the phase unwrapped from the low-frequency end (a loop with positive feedback at low frequency reads -180 deg) |
| supply rejection | 20 log10 of the 50 mV tone on `vdd` over the differential output error at the tone's worst phase, solved from two readings 72 degrees apart, one pair a gain. The figure is referred to the output. Referred to the input it is 20 log10 G higher, which is 6 dB lower at gain 0.5 and 6 dB higher at gain 2 |
| noise | sampled kT/C of both banks through CF, added in power to the two .noise integrals |
| start-up | later of the last crossings of the output CM's 5 mV band and the supply current's 2% band, from `en` rising or the start of the supply ramp (a final current under 0.5 mA reads 1e6 ns) |
| CDS errors | full-scale error against the gain times the CDS input, with 1 V of output as full scale, the output CM against 0.9 V, and a small step's gain error read against the dark cycle before it |
| gate stress | largest simulated point of each gate-to-terminal voltage over the full-scale and dark cycles |
| block gains | gain in dB between two complex differences of one AC point, and the droop of each full-scale swing against mid-swing |
| power-down | trapezoidal means and simulated extremes over cycle 1 with `en` low (the supply current without the bench reference's own branches), and the first two conversions after `en` rises against gain 2 times the column CDS |
| wake-up | from `en` rising to the ADC edge of the first of those two conversions within 2 %FS, left out when neither is |
| over-range, `vcm` and supply step | readings at the ADC edge against gain 2 times the column CDS or against the nominal run, and the memory of an overload as the change of the channel's own error between the full-scale cycles around it |

The datasheet's loop plot draws the same loop gain, which `tclsh benches/measure.tcl loop_curve FILE` prints for one loop file as frequency, magnitude and unwrapped phase.

A measurement that cannot complete (a missing, empty or garbled file, a NaN, no band or unity crossing, an output that never settles) exits non-zero with a message and prints no figure, so the row fails. tests/test_measure.tcl checks every procedure against known answers and bad inputs, and `make test` runs it before the sign-off. A test that fails and cannot be fixed is listed in tests/misses.txt with its reason. The runner reports such a miss and fails on any failure that is not listed, and on a listed miss that passes.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner and mismatch sample and holds each figure to the specification |
| ngspice 45 | every bench and the demo |
| SKY130 PDK under `$PDK_ROOT` | device models (libs.tech/combined) |
| Magic | draws the OTA core from the layout scripts; signoff also runs its DRC and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, run by signoff |
| GNU make, patch | targets, and the planted faults that signoff applies to a copy |
| python3-matplotlib | the demo's plot and the datasheet plots |
| Tcl 8.6 (`tclsh`, tcltest) | the benches' measurement script, the model bench, the frame record and the tests of the model and the measurements |
| Icarus Verilog 13 | the real-number model in the model bench, its tests and the frame record |
| KLayout's Python module (`$PYTHON_EXE`) | the layout plots in doc/, made by layout/layout_png.py outside CI |

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE of the four blocks and the top level |
| benches/ | ngspice decks of the sign-off benches, the bench pixel (pixel4t), the ADC load, and measure.tcl, which computes the benches' figures |
| layout/ | Magic Tcl scripts of the two drawn blocks, the finger-merging script for their extraction, and the layout plot script |
| signoff/ | wrac.toml (benches, faults, own rows), wrac_cmff.toml and wrac_out.toml (the drawn blocks alone: DRC, LVS, one row each), the locked wrac.limits.toml, and pending |
| model/ | the real-number SystemVerilog model of the channel, its replay testbench for the model bench, and the frame record |
| tests/ | tests of the model, the measurement scripts and the plot and merge scripts, their inputs (tests/cases/), the list of known test misses (misses.txt), and the planted faults (tests/faults/), each a patch that signoff applies to a copy |
| demo/ | the demo deck and its plot script |
| doc/ | datasheet, design review, notes on each design failure, the records of the attempts on an out-of-reach row (doc/records/), and the datasheet plots with their script and deck (doc/plots/) |
