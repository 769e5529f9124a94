# OTA: noise held at the end of reset

The noise row adds three terms: the sampled kT/C of the two banks (141 uV, fixed by the capacitors), the noise held on the summing nodes when `p_rst` opens, and the OTA noise in `p_amp` (about 53 uV). The `noise` bench takes the held term as .noise in the reset configuration at the probe 3.3 v(inp, inn) - v(cf_p, cf_n). In the first cut it read 572 uV, so the row read 592 uV at tt against the specification's 350 uV. Only `wrac_cmff` and `wrac_out` were changed. The sampling network and the bias block are as they were.

Every figure here is from the schematic, and the noise figures are at 85 C. The noise bench gives identical figures at ss_cold and ss_hot, and at ff_cold and ff_hot, and ff is its worst corner.

## Where the held noise comes from

We ran a copy of the noise deck with per-device output (the summary points of `.noise`) and grouped the devices. The groups add in power to the bench total.

| Group, held term at tt | First cut, uV | Final, uV |
|---|---|---|
| `wrac_sample` switches (reset, `p_top`, CF plate reset) | 372 | 331 |
| stage 1 (inputs, `z` diodes, pull, push, `pb`, `y2` pull) | 361 | 271 |
| stage 2 (drivers, loads, RZ) | 243 | 224 |
| total (bench `noise`, tt) | 572 | 483 |

Three things set the figure:

- The NMOS devices of the kit are far noisier than the first budget assumed. A single-device .noise at 85 C gives a drain noise of about 2.2 times 4kT gm for nfet_01v8 above 100 MHz, and 4.3 times at 10 MHz for the 5.6/1 `z` diode, whose flicker corner lies near 10 MHz. pfet_01v8 reads about 0.9. The `z` diodes and the pull mirrors, at 0.3 of the input gm, therefore each add more than the input pair, and our estimate of gamma nf from these figures is near 4 rather than 1.9.
- Stage 2 is not negligible in reset. The driver, load and RZ noise is not held down by the loop above fu, and it reaches the summing node through the reset switch.
- The switch terms carry the bench's factor 3.3. The reset switch gives roughly the kT/C of the summing node, the `p_top` switch adds a tail above 300 MHz, and the CF plate reset adds its kT/CF.

The held density is flat at about 36 nV/rtHz from 10 to 80 MHz in the first cut, with a mild rise of 14% near 56 MHz, and falls above 100 MHz. The band below 1 MHz, which is flicker, gives 113 uV. A third of the power lies above 300 MHz, and that part comes mostly from the switches.

## Attempts

Each attempt was run with `noise` and `loop` at tt and ff_hot. The kept state was run with `noise`, `loop`, `cmloop`, `settle`, `settle_fast` and `startup` at all five corners.

| # | Change | held / noise tt, uV | held / noise ff, uV | Other rows moved | Result |
|---|---|---|---|---|---|
| 0 | first cut | 572.3 / 591.8 | 604.1 / 623.1 | PM 53.7 deg (ff_hot) | |
| 1 | `z`, pull and half copies at L = 2, same W/L | 600.6 / 619.1 | 654.6 / 671.9 | PM 39.7 deg (ff_hot), fails | rejected |
| 2 | CC from 3 to 4 pF | 543.2 / 563.6 | 566.2 / 586.4 | PM 62.7 deg (ff_hot) | step |
| 3 | 2, with stage 1 at 1.5 times the current and width | 500.9 / 522.9 | 529.1 / 550.4 | PM 52.8 deg (ff_hot) | step |
| 4 | 3, with CC at 5 pF | 482.6 / 505.4 | 504.7 / 527.0 | see below | kept |
| 5a | 4, with RZ at l = 1.9 um instead of 2.75 um | 491.5 / 514.0 | 517.5 / 539.3 | PM 52.6 deg (ff_hot) | rejected |
| 5b | 4, with RZ at l = 3.6 um | 481.2 / 554.8 | 500.6 / 523.0 | amplify term 237.7 uV at tt | rejected |
| 6 | 4, with `z`, pull and half copies at L = 1.5 um | 478.5 / 501.9 | 503.8 / 529.0 | amplify term 79.0 uV (ff_hot), DC gain 72.3 dB | rejected |
| 7 | 4, with CC at 6 pF | 470.5 / 493.9 | 489.0 / 511.9 | settle 82.4 ns (ss_hot), fails | rejected |

Attempt 1 cut the flicker of the mirrors, but the `z` node pole fell toward fu and the peaking added more than was saved. Attempt 3 raises the stage-1 current to about 200 uA per input with every stage-1 device widened 1.5 times, so current densities and the mirror pole stay where they were. The x1 diode went from 22 to 36 fingers and the `y2` source from 27 to 24.8 um, so that the drivers stay near 400 uA. The push stays at 51/54 of its diode, the same 0.944 as before. Attempt 5b moved the amplify-phase figure at tt only, which is the bench effect described below.

## Kept state

| Row (bench) | First cut | Final | Limit |
|---|---|---|---|
| noise (`noise`), worst ff | 623.1 uV | 527.0 uV | 350 uV |
| noise (`noise`), tt | 591.8 uV | 505.4 uV | 350 uV |
| settle (`settle`), worst | 64.9 ns (ff_hot) | 71.4 ns (ss_hot) | 80 ns |
| power (`settle`), tt | 3.14 mW | 3.80 mW | 4.5 mW |
| phase_margin (`loop`), worst ff_hot | 53.7 deg | 60.4 deg | 50 deg |
| cm_stability (`cmloop`), worst ff_hot | 98.7 deg | 110.5 deg | 45 deg |
| startup (`startup`), worst | 167 ns (ss_cold) | 248 ns (ss_hot) | 1000 ns |
| dc_gain (`loop`), worst ff_hot, stretch | 71.2 dB | 73.4 dB | 60 dB |
| settle_10ms (`settle_fast`), worst ff_hot, stretch | 47.1 ns | 47.2 ns | 40 ns |

The input gate capacitance rose from 0.15 to 0.22 pF per side, which lowers beta in `p_amp` by about 2%. The planted Miller fault still applies (with an offset) and still fails phase_margin (-118 deg at ff_hot). The gain, psrr, func and cmsweep benches were not run on this state, and no mismatch or extracted run was made.

## The held probe of the noise bench

The probe weighs v(inp) by (CF + C + CP) / CF = 3.3. The bank bottom plates float during `p_rst`, because `p_shr` and `p_shs` have opened before `p_top` closes. A voltage on the summing node at the moment `p_rst` opens therefore moves the bottom plates with it and leaves the bank charge almost unchanged, in the same way that the move from `vcm` to V* is absorbed. Only CF, CP and the bottom-plate strays in series with the bank hold that voltage as charge.

We checked this in a scratch copy of the `settle` deck at tt. A 5 mV source in series with the `xinp` gate, present at the end of `p_rst` and removed before `p_amp`, moved the settled differential output by 7.25 mV. The factor is 1.45, not 3.3. With a probe that takes the bank charge as C (v(top) - v(bot)) per unit and keeps CF = 1 pF and CP = 0.3 pF, the held term reads:

| Probe | First cut, tt | First cut, ff_hot | Final, tt | Final, ff_hot |
|---|---|---|---|---|
| bench, 3.3 v(inp) | 572.3 uV | 604.1 uV | 482.6 uV | 504.7 uV |
| bank charge from v(top) - v(bot) | 214.9 uV | 239.3 uV | 179.5 uV | 198.5 uV |
| noise_uv with the second probe | 262.3 uV | 283.8 uV | 234.1 uV | 249.8 uV |

The second probe also removes most of the `p_top` switch term (207 uV down to 27 uV at tt in the first cut). That term is charge moving between the top plate and `inp`, which does not change the total charge that is held.

The amplify-phase .noise is also fragile. Its DC point rests on a 10 Tohm path, which is comparable to the leakage of the open reset and CF switches. In attempt 5b the bench read 237.7 uV for the amplify term at tt, with low-frequency density near 700 nV/rtHz. The same netlist read 52.8 uV when a plain `op` was run just before the amplify .noise.

## Conclusion

With the bench as written, 350 uV is out of reach by changes to the OTA. In the final state the `wrac_sample` switches alone put 331 uV into the held term at tt, and with a noiseless OTA the row would still read sqrt(141² + 331² + 53²) = 363 uV. The best figure reached is 505.4 uV at tt and 527.0 uV at ff (bench `noise`, schematic). A further step (attempt 7) costs settling, and each step in CC buys only the square root of its ratio on the OTA's share.

If the bench probe is corrected as above, the same circuit reads 234 uV at tt and 250 uV at ff_hot, and the first cut already read 262 uV and 284 uV. The probe belongs to the bench, so it was not changed here.

## Bench after the probe change

The `noise` bench now uses the bank-charge probe, with the charge of each unit taken from its own top plate, and it holds the amplify-phase DC point through 1 MH inductors in place of the 10 Tohm path. With the kept state above it reads 324.7 uV at tt and 342.3 uV at ff (sign-off run at commit d395210, schematic), so the row is met with 8 uV of margin at ff. The amplify term is 232 uV at tt there, not the 53 uV of the table above. The smaller figure came from an amplify-phase operating point that fell back to ngspice's transient start.

## Bench with the capacitances at the corner

The `noise` bench has since been changed to read CF, the banks and the strays of the summing islands from the netlist at each corner, in place of 1 pF, 2 pF and 0.3 pF. The figures above are from the earlier bench. The note "Noise: held charge and kT/C from the capacitances at the corner" gives the corrected figures and the attempts made on that bench.
