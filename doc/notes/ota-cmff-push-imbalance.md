# OTA: CMFF push outran the pull at the fast corners

## What failed

In the first cut the CMFF push mirror was drawn at exactly the size of the detector diode (B = 1), with the push and detector at L = 1 um and 20 uA of stage-1 CMFB per side. At tt and ss the CM loop gain broken at `x1` had a DC phase near 0 deg. At ff_cold and ff_hot it read -180 deg at DC with 23 to 33 dB of magnitude. Raising the CMFB to 40 uA and the push to L = 2 um alone did not cure it, and loop A broken at `y2` then read -180 deg at ff_hot as well.

## Cause

The push and its diode, and the pull and its diode, sit at different drain voltages. At ff_hot the push sees 1.21 V against 0.88 V on the diode, and the pull sees 0.76 V against 1.05 V, so the push carried 161 uA and the pull 152 uA. The incremental ratios differ the same way. An input CM rise then lowered the push more than the pull, `o1` fell, the drivers let the outputs rise, and the reset switch fed that back to the inputs. This third CM path is positive feedback. With either CM loop opened for the measurement, what remained was unstable. The 8 uA DC imbalance also reached the drivers through the `y2` pull, which carried about a third more current than at tt.

## Fix

- The push mirrors are drawn at 0.944 of the detector diode (34 um against 36 um here, 51 um against 54 um since the first stage was widened for noise), so the CM push is about 6% weaker than the pull and the third path has negative sign at every corner. The push carries the CM current only, so the differential path keeps B = 1.
- Push and detector diode are at L = 2 um, which halves the drain-voltage error.
- The `pb` push and `y2` pull carry 40 uA, so the remaining imbalance moves the driver current less. The `y2` source mirror is 0.675 of the stage-2 detector diode, which brings the drivers back to about 400 uA at tt.

After the fix both CM loops show a DC phase within 0.1 deg of 0 at all five corners, and the start-up transients reach the same operating point from all nodes at 0 V and at `vdd`.
