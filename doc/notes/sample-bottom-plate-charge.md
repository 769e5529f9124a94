# Sampler gain error from charge on the floating bottom plates

## What failed

The first netlist of `wrac_sample` followed the architecture directly: gain-select switches between each optional unit's bottom plate and the bank's bottom node, and a plain lvt TG from `col` to each bottom node. With a behavioural OTA stand-in, a 0.46 V CDS step gave a gain error of +5.8% at gain 2 and +7.6% at gain 0.5 at tt, and +2.8% to +4.1% at ss 1.62 V 0 C. The output CM also missed `vcm` by up to 16 mV at gain 2.

## Cause

Because `p_top` joins the top plates to the OTA inputs while the reset loop is still closed, the loop replaces the top-plate charge. From then on the sample is held by the charge on the floating bottom node, not by the top plate. Two effects follow:

- The col TG's channel charge at turn-off lands on the bottom node. It depends on the `col` level (the NMOS and PMOS terms add), and the two banks open at different levels, so about 20 fC of differential charge appears at gain 2. The relative error grows as 1/C at the lower gains.
- When the top plates move from `vcm` to V*, each bottom node follows by C / (C + Cb). The gain-select TGs on the bottom node added about 0.25 pF of channel capacitance, which is voltage dependent. The two bottom nodes sit 0.45 V apart, so they followed by ratios that differed by several percent.

The CM error came from the crowbar TG. Its channel charge, drawn when it closes, lifts the crowbar node, and the output CM moves by C / CF times that step.

## Fix

- The gain-select TGs were moved to the top plates. A deselected unit has its top plate tied to its own bottom plate, so it still holds no charge and draws none from CF.
- An NMOS dummy (16/0.35) on each bottom node turns on as the col switch turns off and takes back the signal-dependent part of the TG charge. A PMOS dummy is not used, because it would be on in one bank and off in the other while the top plates move.
- The crowbar TG was reduced to 8/0.15 NMOS and 16/0.35 PMOS.

## Result and what is left

With the stand-in OTA and the bench pixel, the gain error is now +1.75%, +0.77% and +0.15% at gains 0.5, 1 and 2 at tt, and -1.40%, -1.26% and -0.96% at ss 1.62 V 0 C. At ff 1.98 V 85 C it is +2.30% at gain 0.5 and +0.88% at gain 2. The output CM is within 1.1 mV of `vcm` at tt and ss 0 C and within 7 mV at ff 85 C. Gain 2 stays inside the specification's 1% at these three corners, but with almost no margin at ss 0 C, and the 0.2% target for the sampler is met only at tt, gain 2.

The dummy was sized at tt, and the remaining spread across corners comes from the PMOS half of the col TG, which the NMOS dummy does not track. A cure that does not depend on the corner needs a change of the sampling scheme. Two options are a col switch whose channel charge does not depend on the level, such as a bootstrapped NMOS, or a `p_top` sequence that leaves the top-plate charge in place. Either change goes to review first.
