# Model bench: every corner ran at 1.8 V

## What failed

The `model` bench (benches/model.tcl) writes its own copies of four decks (model_params, model_transfer, noise and settle) with the corner's header included at the top. Each deck then sets `.param vdd=1.8` itself, and ngspice keeps the last value of a parameter, so every corner ran at 1.8 V. The settle pins of a run at ss_cold showed `vdd` at 1.8 V. V*, Cin, fp2 and tau_cm in the datasheet were therefore taken at the wrong supply, and the `model` row was never judged at 1.62 V or 1.98 V.

## Fix

The bench now writes the corner's `.param` lines again after each deck's own, adds `print` of the `vsup` source's value at the start of each deck's control block, prints it as `model_params_vdd_v` and the like, and exits non-zero when a deck's supply differs from `SIGNOFF_VDD`. We checked the refusal by running the bench by hand on the ss_cold header with `SIGNOFF_VDD=1.8`: it stopped after the first deck with "benches/model_params.spice ran at 1.62 V, not at the corner's 1.8 V".

## Figures

The runs are `signoff sim signoff/wrac.toml model --corner C --samples 0 -j 1`, OTA core extracted, sampler and bias schematic.

| Corner | Supply before | error_mv before | Supply after | error_mv after |
|---|---|---|---|---|
| ss_cold | 1.8 V | 0.216 mV | 1.62 V | 0.104 mV |
| ff_hot | 1.8 V | 0.718 mV | 1.98 V | 0.461 mV |

The ss_cold "before" figure is our own run of the old bench. The ff_hot "before" figure is the earlier datasheet's, from the sign-off run at commit 8b07a5e, and was not run again. The largest change among the parameters is at ss_cold, where V* falls from 0.77 V to 0.59 V and Cin from 288 fF to 115 fF. The datasheet's tables at each corner now come from runs at each corner's supply.
