# Sampler overstress: a repair that was not kept

The sampler still overstresses devices in three places. At every switch edge the boost capacitors' bottom plates swing 0.2 to 0.44 V below `vss` before the hold-down device catches them, so the start and follower devices see 2.1 to 2.2 V at ff. With `en` low and the phases running, the OTA inputs rise to 2.36 V at ff_hot (note "Power-down: OTA inputs above the supply while the phases run"). A saturated pixel at gain 2 lifts the floating `cf_p` to 2.17 V at ff_cold when `p_amp` falls. The `gate_stress` row watches only the column switches and the crowbar, so none of this shows in it.

## What was built

One change covered all three, on a side branch (commits 0582316 and 0c3d42e):

- each boost circuit took its phase through a starved inverter, held the capacitor's bottom plate at `vss` until the gate was charged, lowered it again through a weak device before `xoff` discharged the gate, and charged the top through an NMOS driven by a small pump, so no p+ at `vdd` sat in the boosted well;
- `p_amp_b` came from a NAND of `p_amp` and `en`, which needed an `en` pin on `wrac_sample`;
- the CF output plates returned to `vcm` as soon as `p_top` fell, not 2 ns later with `p_rst`;
- `gate_stress` watched every device of the three boost circuits, the CF plate and reset switches, and the junctions of the boost nodes, at 10 ps steps, with a saturated-pixel cycle at gain 2.

## What the sign-off run showed

We ran `make test` on the merged tree (commit fe3c05f, the OTA core extracted, the sampler and bias schematic). Every other row held, but two failed:

| Row | Figure | Limit |
|---|---|---|
| `gate_stress`, widened | 2.0835 V at ff_cold, 2.0746 V at ff_hot (the three boost circuits) | 1.98 V |
| `model` | 7.370 mV at ss_cold | 2 mV |
| boost junctions | at most 0.25 V forward (ss_cold) | 0.3 V |

At ss_cold the model bench read a sampled-charge gain of 0.985 and an offset of -2.55 mV, against 0.998 and -0.05 mV with the kept sampler (a run of the `model` bench alone at ss_cold on the kept sampler read 0.088 mV). The slower boost start at ss_cold changes the held charge of a half-scale cycle, and the model's two-point transfer no longer describes it. The repair also left the crowbar's boost bistable in a static operating point (gate at 1.32 V in the reset phase at ff_hot), which the small-signal benches would have needed an anchor for.

The change was reverted on the main line, and signoff/pending lists the overstress as open. The datasheet still requires every phase to stay low while `en` is low. The next attempt should keep the model row in its loop from the start, since the sampler's transfer at ss_cold is what moved.
