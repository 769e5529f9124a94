# Noise: held charge and kT/C from the capacitances at the corner

The `noise` bench adds three terms: the sampled kT/C of the two banks referred to the output through CF, the charge held on the two summing islands when `p_rst` opens, divided by CF, and the OTA noise in the amplify phase. The first cut of the bench took C = 2 pF, CF = 1 pF and a 0.3 pF stray on each summing node at every corner. The MIM capacitance moves by about 12% between ss and ff, and the strays of the summing node come from the extracted OTA core and the sampler's switches, so the bench now reads all of them from the netlist at the corner before the reset-phase `.noise`.

Every figure in this note is at 85 C, the temperature at which the row is judged, with the OTA core as its extracted layout and the sampler and bias tree as schematics. ss_cold and ss_hot give the same figures, and so do ff_cold and ff_hot, because only the supply and process differ between the pairs here.

## How the bench reads the capacitances

The deck holds a second copy of `wrac_sample` and `wrac_cmff` beside the channel. Noiseless followers hold every pin of the copy at the channel's reset-phase operating point, with `p_rst` low as it is when the charge is held, and AC sources in series with the followers drive the nodes of interest. Stage 2 is left out, so the outputs stay still and only the input stage's own nodes (`zp`, `cm1`) respond. At 1 MHz, where the figures are quasi-static:

- moving both islands' nodes (`inp`, the top plate behind `p_top`, the two selected unit plates), the CF plates and the bottom plates together, differentially, leaves CF and the bank without current, and the current into each island node gives that node's own stray;
- moving the CF plates alone gives CF, and the bottom plates alone give the bank, each as the current into the whole island.

The held probe then takes CF (v(in) - v(cf plate)), every unit's charge CU (v(top) - v(bottom)), and each island node's stray at that node's own voltage, all over CF. The sampled kT/C term takes the bank and CF read the same way. The stray at the OTA input includes the Miller part of the input pair's gate-to-drain capacitance, because `zp` follows the input in the copy as it does in the channel.

Placing each stray at its own node matters. With all of the island's stray lumped on `inp`, the `p_top` switch showed 32.4 uV per side in the held term at ff_hot, although the charge that it moves stays on the island. With the strays at their own nodes it shows 12.3 uV, and the held term fell from 250.3 uV to 244.9 uV. The rest of the `p_top` term comes from frequencies where the 1 MHz figures no longer hold: in the copy at ff the island's stray reads 0.63 pF up to 10 MHz and 0.47 pF at 400 MHz.

The figures that the bench prints, before any design change (circuit at commit fc8ebc1):

| Corner | Bank, pF | CF, pF | OTA input node, pF | Top and unit plates, pF |
|---|---|---|---|---|
| tt | 2.000 | 1.000 | 0.398 | 0.240 |
| ss | 2.256 | 1.128 | 0.397 | 0.219 |
| ff | 1.758 | 0.879 | 0.397 | 0.236 |

The OTA input node alone is 0.40 pF: about 0.22 pF of input-pair gate, 0.04 pF of drawn wiring to vdd, 0.06 pF of Miller capacitance, and the junctions and overlaps of the reset and `p_top` switches. The top and unit plates add 0.22 to 0.24 pF. They carry the top-plate clamp's drain junction and the channels and junctions of the select switches, which sit on the island while `p_top` is closed.

## The corrected estimate

Same circuit (commit fc8ebc1), `signoff sim signoff/wrac.toml noise --corner C --samples 0`, extracted OTA core:

| Corner | Design values: banks / held / amplify / total, uV | At the corner: banks / held / amplify / total, uV |
|---|---|---|
| tt | 140.6 / 168.9 / 232.3 / 319.8 | 140.7 / 209.2 / 232.3 / 342.8 |
| ss | 140.6 / 143.9 / 224.4 / 301.4 | 132.4 / 171.5 / 224.4 / 311.9 |
| ff | 140.6 / 191.1 / 242.9 / 339.5 | 150.0 / 244.9 / 242.9 / 376.1 |

With the capacitances at the corner the row was missed at ff (376.1 uV against 350 uV). The amplify term does not change, because it is a plain .noise of the transistors.

## Sensitivity to the input node

We added 30 fF from each of `inp` and `inn` to `vss` in a scratch copy of `wrac_sample` (not in the project) and ran the same command in that copy.

| Bench | tt, uV | ff_hot, uV |
|---|---|---|
| design values, as drawn | 319.79 | 339.51 |
| design values, 30 fF added | 320.08 (+0.29) | 339.82 (+0.31) |
| at the corner, as drawn | 342.77 | 376.11 |
| at the corner, 30 fF added | 345.15 (+2.38) | 379.08 (+2.97) |

The bench now reads the added 30 fF in its input-node figure (0.397 pF to 0.427 pF at ff) and the total moves by about 3 uV. The old bench held its 0.3 pF weight, so its held term fell slightly (191.1 to 190.4 uV at ff) as the node's own noise voltage fell.

## Where the noise comes from

Per-device `.noise` summaries of the corrected bench at ff_hot, before any change, added in power for both sides:

| Source | Held, uV | Amplify, uV |
|---|---|---|
| reset switches | 109 | |
| CF plate reset switches (NMOS, PMOS) | 48, 23 | |
| crowbar boost follower, off | 34 | |
| stage 1 | 156 | 198 |
| stage 2 | 116 | 111 |
| `p_top` switches | 17 | 42 |

In stage 1 the `z` diodes and the pulls that mirror them give most of it, and in the amplify phase their flicker noise alone is 126 uV of the 243 uV. The amplify-phase stage-2 term is close to the kT/C of the output node with the drivers' excess noise, and a larger CC does not lower it. The held OTA term falls with CC and with the reset switch's resistance, which forms a pole with the island, and both cost phase margin or settling.

Note that the estimate adds the flicker noise of the same devices in both phases in power. The part of it below about a megahertz is held at the end of reset and seen again in the amplify phase, so the correlated reset removes much of it in the real channel. The bench does not model that, and the figures here include it.

## Attempts at 5% margin

The aim was at most 332 uV at every corner with every other row still met. The settling row is the binding one: 0.1% settling at ss_hot reads 68.7 ns at CC = 5 pF and about 11 ns more for each further picofarad.

Screening first edited the sizes in a copy of the extracted netlist that signoff wrote (commit fc8ebc1, so the old wiring), and ran the `noise` deck at ff_hot, `loop` at ff_hot, and `settle` at ss_hot and tt. "PM" is the worst of the six loop cases at ff_hot.

| Change | Noise ff, uV | PM, deg | Settle ss_hot, ns | Note |
|---|---|---|---|---|
| none | 376.1 | 58.2 | 68.7 | |
| CC 6 pF | 364.4 | 64.1 | 79.6 | |
| `z`, pull and copies, W and L times 1.5 | 370.2 | 52.8 | | |
| reset switches 4 um | 368.9 | 48.5 | | |
| reset switches 16 um | 382.3 | 65.6 | | |
| input pair 120 um | 376.4 | 63.5 | | |
| CMFF push and its diode at half width | 375.5 | 57.3 | | no gain |
| CC 6, mirror 1.5, reset 4, input 120 | 349.1 | 55.7 | | |
| same with reset 3 um | 345.7 | 50.7 | 79.8 | |
| CC 5.5, mirror 1.5, reset 3, input 120 | 351.8 | 47.9 | 74.7 | |
| CC 6, mirror 1.5, reset 4, input 120, RZ at l = 2.2 um | 350.0 | 51.0 | 77.7 | |
| CC 6, mirror 1.5, reset 4, input 120, quarter CMFF copies, x1 copy 0.2 | 344.6 | 56.6 | 77.1 | power 3.88 mW at tt |
| CC 7, as above with an x1 copy of 0.14 | 331.9 | 61.3 | 82.2 | settle missed |
| CC 6.5, mirror 1.5, reset 3, input 120, quarter copies, x1 copy 0.14, y2 at L = 4 | 330.3 | 54.1 | 77.9 | `cmloop` at ss_hot finds no crossing |

The input pair sits near weak inversion, so 120 um keeps its gm and takes 0.1 pF off the summing node, which buys phase margin for a smaller reset switch. Halving the CMFF detector copies saves about 0.1 mA, and a smaller x1 copy moves the stage current from the drivers into stage 1, which speeds the settling. Below a copy of about 0.2, `cmloop` finds no crossover for loop A at ss_hot (0.18 failed, 0.2 crossed at 1.8 MHz). We take this to be loop A's DC gain falling under 1, as in the note on the common-mode tail, because the `y2` pull current is what is left of the `pb` push after the pull and the CMFF push have balanced.

Three attempts were recorded:

| # | Change | Noise tt / ss / ff, uV | Other rows | Result |
|---|---|---|---|---|
| 1 | CC 6 pF, input pair 120/0.25, `z`, pull and copies at L = 1.5 (same W/L), quarter CMFF copies and a half-width CMFF diode, x1 copy 2.55/1.5, `y2` pulls and diode at L = 4, reset switches 4 um; drawn, commit 0c8b325 | 310.9 / 284.0 / 339.0 | all met, see below | kept |
| 2 | 1, with CC 6.5 pF, x1 copy 1.8/1.5 and the `pb` push at 30 um, with and without 3 um reset switches | 332.1 and 327.7 at ff | 5.63 mW at tt, `cmloop` at ss_hot finds no crossing, settle 79.6 ns at ss_hot | rejected |
| 3 | 1, with `z`, pull and copies at W / 1.41 and L times 1.41 (same area, half the W/L), with and without 3 um reset switches | 332.2 and 328.1 at ff | settle 95.2 ns at ss_hot, DC gain 59.7 dB at ff_hot, `cmloop` at ss_hot finds no crossing | rejected |

Attempts 2 and 3 were run on a copy of attempt 1's extracted netlist with the sizes edited, and were not drawn, since each already broke other rows. In attempt 3 we suspect the x1 copy, whose drain sat only 0.18 V above its saturation voltage at ss_cold before any change, but this was not checked. The best figure that keeps every row met is attempt 1: 339.0 uV at ff, 3.1% under the row and short of the 5% aim.

## Kept state

Attempt 1 as drawn. `signoff run signoff/wrac_cmff.toml` passes (DRC, LVS, stage-1 gain 36.9 dB worst), and `signoff run signoff/wrac_out.toml` passes DRC and LVS with its stage-2 swing row unchanged (4.48 dB at ss_cold, out of reach as before). The channel figures are from `signoff sim signoff/wrac.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, extracted OTA core, before (commit fc8ebc1) and after (commit 0c8b325):

| Row | Before | After | Limit |
|---|---|---|---|
| noise, worst (ff, 85 C), bench at the corner | 376.1 uV | 339.0 uV | 350 uV |
| settle, worst (ss_hot) | 68.66 ns | 77.13 ns | 80 ns |
| power, tt | 4.210 mW | 3.895 mW | 4.5 mW |
| phase_margin, worst (ff_hot) | 58.16 deg | 57.67 deg | 50 deg |
| cm_stability, worst (ff_hot) | 98.22 deg | 95.36 deg | 45 deg |
| gain_error, worst (ss_hot) | -0.662% | -0.675% | ±1% |
| startup, worst (ss_cold) | 175.97 ns | 191.22 ns | 1000 ns |
| dc_gain, worst, stretch | 72.11 dB (ss_hot) | 71.45 dB (ff_hot) | 60 dB |
| output_cm, worst (ff_hot) | | 34.92 mV | 50 mV |
| function, worst (ss_hot) | | 0.728 %FS | 2 %FS |
| fullscale_sweep, worst (ss_hot) | | 0.670 %FS | 2 %FS |
| small_cds, worst (ss_cold) | | -0.923% | ±2% |
| small_cds_fullscale, worst (ss_hot) | | 0.687 %FS | 2 %FS |
| gate_stress, worst (ff_cold) | | 1.828 V | 1.98 V |
| settle_10ms, worst (ss_hot), stretch | | 46.36 ns | 40 ns |
| psrr, worst of 20 samples at tt | | 51.00 dB (sample 11) | 50 dB |

The rows left blank under "before" were not run on commit fc8ebc1 here. The supply rejection margin fell from 2.3 dB (README table, commit 7e94a66) to 1.0 dB. The smaller input pair and the quarter CMFF copies may both take part, and we did not separate them.

With attempt 1 the drivers run 359 uA at tt and the inputs 244 uA (operating point of the drawn core). The model row reads 0.75 mV worst (ss_hot) against 2 mV. The planted Miller fault needed its context lines moved for the two added CC units, and it still fails phase_margin (-112.9 deg at ff_hot, -103.8 deg at tt).
