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

## Results

The table below is the report of `signoff run signoff/wrac.toml` at commit d395210. Every figure comes from the schematic netlists with estimated wire loads, since no layout is drawn yet. "Worst" is the worst value over the five corners (and over the 20 mismatch samples where a row has them), and "Where" names the corner that gave it. The noise row is an estimate from .noise in the reset and amplify phases plus the sampled kT/C of the banks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 0.1% settling of a full-scale 1 V differential step at gain 2 | at most 80 | 73.47 | ns | ff_hot | 51.428 | 73.47 | met on the schematic |
| gain error at gain 2 | at least -1, at most 1 | 0.73331 | % | ff_hot | -0.72121 | 0.73331 | met on the schematic |
| differential loop phase margin, reset and amplify phases, every gain | at least 50 | 60.556 | deg | ff_hot | 60.556 | 93.926 | met on the schematic |
| phase margin of each common-mode loop, reset and amplify phases | at least 45 | 110.23 | deg | ff_hot | 110.23 | 156.08 | met on the schematic |
| differential rejection of a 1 MHz supply tone, worst mismatch sample | at least 50 | 41.344 | dB | tt sample 18 | 41.344 | 44.085 | missed on the schematic |
| output common mode away from 0.9 V over the pixel reset-level sweep | at most 50 | 27.011 | mV | ss_cold | 1.0144 | 27.011 | met on the schematic |
| output noise at gain 2, estimate from .noise plus sampled kT/C | at most 350 | 342.33 | uV | ff_cold temp=85 | 306.94 | 342.33 | met on the schematic |
| supply power over a full conversion cycle | at most 4.5 | 3.8108 | mW | tt | 3.8108 | 3.8108 | met on the schematic |
| worst output error of a multi-cycle record over all gains, typical corner | at most 2 | 0.18266 | %FS | tt | 0.0079125 | 0.18266 | met on the schematic |
| worst output error of a multi-cycle record over all gains | at most 2 | 0.8384 | %FS | ss_cold | 0.0001472 | 0.8384 | met on the schematic |
| time from enable or supply ramp to a settled operating point | at most 1000 | 247.83 | ns | ss_hot | 153.71 | 247.83 | met on the schematic |
| model against transistors, settled differential output at 80 ns | at most 2 |  | mV |  |  |  | not measured |
| open-loop differential DC gain | at least 60 | 73.376 | dB | ff_hot | 73.376 | 77.304 | met on the schematic (stretch) |
| 0.1% settling of the full-scale step in the 10 MS/s timing | at most 40 | 47.375 | ns | ff_hot | 44.558 | 47.375 | missed on the schematic (stretch) |
| output-referred differential offset before trim, mean and 3 sigma | no limit | -11.055 | mV | tt, 3sigma of 20 samples | -11.055 | 11.318 | measured on the schematic (stretch) |
| full-scale differential error at both ends of the pixel reset-level sweep, every gain | at most 2 | 1.6281 | %FS | ss_cold | 0.01198 | 1.6281 | met on the schematic |

Two rows are open, and both are listed in signoff/pending: the supply rejection (41.3 dB against 50 dB, analysed in the note "Supply rejection and gain error of the sampler") and the model row, whose real-number model is not built yet. The shortest bench of each block was also run at the range crossings outside CI (`make crossings`, recorded in "Range crossings"), and every row held there.

## Use

On a fresh machine with the tools listed below, two commands cover the work:

    make demo    # five pixels through the channel at tt; prints the outputs and writes build/demo/cycle.png
    make test    # signoff run on every configuration in signoff/, then the open items

The plot doc/demo_cycle_tt.png is a copy of what `make demo` wrote at commit 57f224c, from the schematic netlists at tt. It shows the column line and both outputs over a settling cycle, a dark pixel and pixels at a third, two thirds and all of full scale.

`make test` is what CI runs (.ci/run, which first installs the Debian packages it needs). Its verdict is the last line of each `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner and mismatch sample and holds each figure to the specification |
| ngspice 45 | every bench and the demo |
| SKY130 PDK under `$PDK_ROOT` | device models (libs.tech/combined) |
| GNU make, patch | targets, and the planted faults that signoff applies to a copy |
| python3-matplotlib | the demo's plot |

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | hand-written SPICE of the four blocks and the top level |
| benches/ | ngspice decks of the sign-off benches, the bench pixel (pixel4t) and the ADC load |
| signoff/ | wrac.toml (benches, faults, own rows), the locked wrac.limits.toml, and pending |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| demo/ | the demo deck and its plot script |
| doc/ | datasheet, design review, and notes on each design failure |
