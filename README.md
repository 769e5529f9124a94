# WRAC

WRAC is the column readout channel of an image sensor on SKY130. Every 200 ns it takes one column's correlated double sample from the pixel and hands a settled differential voltage to the ADC, with a gain of 0.5, 1 or 2 set by pins. It is a fully differential switched-capacitor amplifier around a pseudo-differential OTA with no tail source, common-mode feedforward in the first stage and common-mode feedback from the cascaded second stage. The datasheet is doc/datasheet.md, and the review of the plan is doc/design_review.rst.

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

RESULTS_TABLE

## Use

On a fresh machine with the tools listed below, two commands cover the work:

    make demo    # five pixels through the channel at tt; prints the outputs and writes build/demo/cycle.png
    make test    # signoff run on every configuration in signoff/, then the open items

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
