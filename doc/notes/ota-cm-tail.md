# OTA: the common-mode tail that set the worst settling

## What failed

At each amplify phase the output common mode travels from V* to `vcm`. At ff_hot it was still 22 mV off and falling at the end of the cycle, and the full-scale differential output followed it, so the worst settling was 73.3 ns at ff_hot and 71.0 ns at ss_hot against 80 ns, before any drawn wiring. `cmloop` read both CM loops crossing over at 2.5 to 6.7 MHz.

## What sets the CM loops

Each figure below comes from scratch copies of the `settle`, `loop`, `cmloop` and `noise` decks that signoff wrote, on the schematic, with the sizes of the OTA changed in the copy.

- Loop B's own transconductance does not set its crossover. Halving the x1 branch (quarter copies of the `z` diodes, x1 diode at 18 fingers against 72 in each load) doubles the gain from input CM to load current, and the crossovers of both loops moved by less than 2%.
- At the CM, the drivers and CC form a Miller integrator around `o1`, so the CM of both loops settles through the `o1` CM node, and loop A's gain sets that node's speed. That gain is the `y2` pull current times the detector's gm/Id. With a `pb` push of 40 uA and a CMFF push 6% under its pull, the pull carried only about 29 uA, and at ss_hot loop A crossed over at 1.6 MHz with a DC loop gain near 2.
- The settling itself followed the stage currents more than the CM loops. Faster CM loops at the same currents made it slower.

| # | Change | settle ff_hot, ns | settle ss_hot, ns | power tt, mW | CM crossover ff_hot, MHz | noise ff, uV | Result |
|---|---|---|---|---|---|---|---|
| 0 | as landed | 73.3 | 71.0 | 3.81 | 3.1 to 6.7 | 351.9 | |
| 1 | `pb` push and `y2` pulls doubled | 66.7 | 67.1 | 4.39 | 8.2 to 12.3 | 357.3 | too much power |
| 2 | x1 branch halved | 73.2 | 69.7 | | 3.1 to 6.6 | | kept as part of 7 |
| 3 | 1 with the `y2` pulls at 19 um, drivers back at 400 uA | 75.7 | 72.0 | 3.80 | 8.9 to 12.5 | | rejected |
| 4 | `y2` diode 1.2 times, drivers near 480 uA | 64.8 | 67.5 | 4.30 | 2.7 to 6.2 | | |
| 5 | 4 with 2 and the `y2` diode at 1.3 times | 61.4 | 65.5 | 4.32 | 2.4 to 5.8 | 345.6 | loop A lost at ss_hot |
| 6 | 1 with 2 and the `pb` push at 2.4 times | 63.5 | 64.7 | 4.46 | 9.2 to 13.5 | 356.8 | too much power |
| 7 | `pb` push at 80 uA (its bias diode halved), `y2` diode halved, 2 | 66.6 | 66.4 | 4.21 | 6.6 to 12.2 | 352.7 | kept |

In attempt 5 loop A's DC gain fell below 1 at ss_hot (`cmloop` found no crossover), because the stage current rose while the `y2` pull current, and with it loop A's gain, stayed where it was. Attempt 7 doubles that current instead, with the `pb` push at high overdrive so its gm rises by less than its current. Loop A now crosses at 3.9 to 5.0 MHz at ss_hot and at 6.6 to 8.1 MHz at ff_hot, and the drivers run near 480 uA at tt.

## Kept state

Run `signoff sim signoff/wrac.toml settle loop cmloop startup gain func cmsweep noise settle_fast --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, schematic, before the OTA core was drawn:

| Row | Before | After | Limit |
|---|---|---|---|
| settle, worst | 73.3 ns (ff_hot) | 66.6 ns (ff_hot) | 80 ns |
| power, tt | 3.81 mW | 4.21 mW | 4.5 mW |
| phase_margin, worst | 60.3 deg (ff_hot) | 61.9 deg (ff_hot) | 50 deg |
| cm_stability, worst | 110.3 deg (ff_hot) | 100.0 deg (ff_hot) | 45 deg |
| gain_error | -0.75% to +0.71% | -0.74% to +0.71% | ±1% |
| startup, worst | 247 ns | 172 ns | 1000 ns |
| settle_10ms (stretch), worst | 47.4 ns | 46.3 ns | 40 ns |

The noise row read 352.8 uV in that run, because the small-signal benches then loaded the OTA through the bench ADC's track switch, whose own kT/C on the sampling capacitors came out in the amplify-phase term (287 uV against 225 uV with the capacitors alone, ss at 85 C). That noise belongs to the ADC, so the small-signal benches now load the OTA with the sampling capacitors alone, and the row reads 343.2 uV at ff_hot.
