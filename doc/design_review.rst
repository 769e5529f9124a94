Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan added cases 11 and 12. Cases 13 and 14 were found later, in the first simulations of the blocks, and changed the sampler and the OTA, so they are kept here with the same columns. A review of the first complete channel, its netlists, waveforms and a few cases of its own, gave cases 15 to 20, and a second review of the two new sampling schemes that it admitted gave cases 21 to 25. Case 26 is a scheme that the review rejected. Cases 27 and 28 were found by the power-down bench, which runs the channel with ``en`` low. A review of the signed-off channel, with single benches at single corners and a few cases of its own, gave cases 29 to 40.

Figures in the last column of cases 1 to 28 come from the sign-off run at commit 7e94a66, and those of cases 29 to 40 from the sign-off run named under "Results" in the README. Both ran the extracted OTA core and the schematic sampler and bias tree, and a figure is at the typical corner unless a corner is named. The OTA and the sampler changed between the two runs (cases 29 and 30), so the README gives the current figure of every row.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A deselected bank unit with its bottom plate on ``vcm`` draws C (V* - vcm) from CF when the top node moves to V*. At gain 1 and 0.5 the output common mode falls far enough at ss_cold to push the drivers into triode.
     - fatal
     - A deselected unit is not joined to the top node. Its capm plate is parked on ``vcm`` and its met3 plate stays on the bottom node, so it draws nothing from CF and puts no supply-tied part on the node that holds the sample.
     - ``cmsweep`` at every gain (vocm_err_mv at most 11.5 mV at tt), ``func``
   * - 2
     - Strays on the summing node and half of the crowbar node's stray draw charge from CF when the top plates jump from ``vcm`` to V* at ``p_amp``, 45 to 70 mV of output common mode at ss_cold, and the jump also starves the input pair.
     - fatal
     - Phase ``p_top`` joins the top plates to the OTA inputs 15 ns before ``p_rst`` falls, so the reset loop supplies that charge and the output common mode returns to the ``vcm`` stored on CF.
     - ``cmsweep`` over the corners (worst 37.0 mV at ff_hot), ``settle``
   * - 3
     - Regular-threshold transmission gates have no overdrive between about 0.72 and 1.28 V at ss_cold and 1.62 V, so switches near ``vcm``, the CF-to-output switch and the column switch barely conduct.
     - fatal
     - Every switch is built from lvt devices and sized at ss_cold. The reset and ``p_top`` switches are nfet_01v8_lvt alone.
     - ``settle``, ``gain`` and ``func`` at ss_cold (53.0 ns, -0.47%, 0.54 %FS), and the range crossings
   * - 4
     - An NMOS clamp's channel charge and overlap feedthrough follow ``vdd`` at the two clamp instants, 40 ns apart, so a supply tone becomes a differential error without any mismatch.
     - serious
     - The clamps are pfet_01v8_lvt alone, whose channel charge is set by ``vcm`` - Vt and their overlap feedthrough is held under 11 fF/V.
     - ``psrr``, 20 mismatch samples at every gain (52.3 dB at tt, worst sample at gain 2)
   * - 5
     - Noise was counted with the input devices alone and one side of the CF term.
     - serious
     - CC = 3 pF, B = 1, mirror and CMFB gm at or below 0.3 of the input gm, and every term counted. Our estimate also multiplies the noise held on the summing node by (CF + C + CP) / CF, which the budget line for it did not.
     - ``noise`` at 85 C (319.8 uV at tt, 339.5 uV at ff)
   * - 6
     - Phase margin at beta = 1 was budgeted with the amplify-phase load. In ``p_rst`` the output also carries CF and the input node, and the reset switch and the diode-load mirror add poles.
     - serious
     - The second stage runs about 400 uA per driver and RZ places the zero on the reset-phase second pole. Margin is measured in both phases at every gain.
     - ``loop`` (at least 73.5 deg at tt, 58.2 deg at ff_hot)
   * - 7
     - The column line cannot settle in the sample window with a typical 10 to 20 uA pixel bias, and the previous crowbar level carries into the next cycle as lag.
     - serious
     - The datasheet requires 150 uA of column current and a follower gm of at least 1 mS, and the column switch is sized to settle its bank within the sample window at ss_cold.
     - ``func`` with dark and full-scale pixels alternating (at most 0.49 %FS at tt)
   * - 8
     - Full scale puts ``outp`` at 1.4 V, 0.22 V under a 1.62 V supply. Loads sized for 0.25 V of overdrive enter triode and the gain error reaches 1 to 1.3%. At ss_cold ``outp`` also slews 1 V from V*.
     - serious
     - The PMOS loads are sized for a Vdsat of 0.15 V or less at ss_hot, and the slew budget uses the 1 V case.
     - ``gain`` at ss_cold and ss_hot (-0.72% at ss_cold, +0.17% at ss_hot), ``settle``
   * - 9
     - The loop-B equilibrium differs between reset and amplify phases because the output-stage Vds moves, which shifts V* and with it the output common mode.
     - minor
     - Output-stage devices are long, and the shift is budgeted at 15 mV.
     - ``cmsweep``
   * - 10
     - With V* below ``vcm``, the signal bank's bottom plate follows the top plate down at ``p_top`` and can go below ``vss`` for a column near 0.25 V.
     - minor
     - The ``col`` range starts at 0.35 V.
     - ``cmsweep`` at the low end of the reset sweep
   * - 11
     - At a floating-diffusion reset level of 1.2 V with a 0.5 V full-scale signal, a follower with 0.6 V of Vgs puts ``col`` near 0.1 V, the off NMOS of the column switch conducts and signal charge is lost. A row on common mode alone cannot see it.
     - serious
     - The bench pixel uses a native nfet_03v3_nvt follower with Vgs under 0.35 V at 150 uA, the datasheet states Vgs of at most 0.35 V as a requirement on the pixel, and the project row ``fullscale_sweep`` judges the full-scale differential error at both ends of the reset sweep at every gain.
     - ``cmsweep``, fs_err_pct (at most 0.50 %FS at tt, 0.65 %FS at ss_hot)
   * - 12
     - Each clamp passes up to 1 pC of signal-dependent charge into ``vcm``. Behind 1 kohm and 100 pF the reference has not recovered when the next bank is sampled, so the previous pixel leaves a ghost of about 16 mV at the output, and a bench with a stiff source hides it.
     - serious
     - The datasheet requires a ``vcm`` source of at most 50 ohm with at most 1 nF of decoupling, and every transient bench uses exactly that worst case.
     - ``func`` with a dark pixel after a full-scale one (at most 0.49 %FS at tt)
   * - 13
     - Because ``p_top`` lets the reset loop replace the top-plate charge, the sample is held on the floating bottom nodes. The column switch's level-dependent channel charge and the voltage-dependent channel capacitance of bottom-node select switches then reach the output, +5.8% of gain error at gain 2 at tt in the first netlist.
     - serious
     - The gain-select switches sit on the top plates, and the column switches are bootstrapped NMOS devices whose gate stands a stored supply above ``col``, so their channel charge does not follow the level and no dummy is needed.
     - ``gain`` at every corner (-0.44% at tt, -0.66% to -0.44% over the corners)
   * - 14
     - A CM feedforward push of exactly B = 1 outran the pull at the fast corners, which made a third common-mode path positive feedback.
     - serious
     - The push mirrors are 34/36 of the detector diode, at L = 2 um, with 40 uA of stage-1 CMFB.
     - ``cmloop`` at every corner (at least 107.1 deg at tt, 98.2 deg at ff_hot)
   * - 15
     - Supply rejection read 40.5 dB on the worst of 20 mismatch samples (42.6 dB without mismatch). With ``p_top`` closed in reset the sample lives on the floating bottom nodes, and the column PMOS's n-well couples the supply onto CR's bottom node alone between 40 and 80 ns. Ten device-level attempts reached 43 dB, and the gain error rested on dummies sized to centre the corners.
     - serious
     - The scheme was changed. The column switches and the crowbar are bootstrapped NMOS devices with no supply-tied junction or gate on a bottom node, deselected units are parked on ``vcm``, and every dummy is gone. Bottom-plate sampling with the tops joined after reset was built as well and left less margin (note "Bottom-plate sampling restored").
     - ``psrr`` at gains 2, 1 and 0.5, 20 samples (at least 52.3 dB at gain 2, 55.4 dB at gain 1 and 58.9 dB at gain 0.5, tt); the error grows with the tone (note "Bootstrapped column switch with the tops joined in reset"); ``gain`` with no dummy (-0.44% at tt, -0.66% at ss_hot to -0.44% over the corners)
   * - 16
     - The output CM travels from V* to ``vcm`` at every amplify phase with a 30 to 50 ns tail. At ff_hot it was 22 mV off and still falling at 197 ns, and the full-scale output followed it, so settling took 73.5 of 80 ns before any wiring.
     - serious
     - Loop A carries twice the ``y2`` pull current, the ``x1`` branch is halved and the drivers run near 480 uA, within the power row (note "OTA: the common-mode tail that set the worst settling"). ``cmloop`` prints each loop's crossover beside its margin.
     - ``settle`` on the extracted core (68.7 ns at ss_hot and 68.3 ns at ff_hot, worst of the corners), ``power`` (4.21 mW at tt), ``cmloop`` (at least 98.2 deg at ff_hot, crossovers 3.4 to 13.1 MHz)
   * - 17
     - The crowbar was an NMOS alone. With the bottoms near 1.6 V at ff_hot (FD reset 1.6 V) it was subthreshold, and a 6 mV CDS read -80% at ff_hot, -57% at ss_hot and -13% at tt. The full-scale benches and the small-signal anchors at 0.65 V hid it.
     - serious
     - The crowbar is bootstrapped from ``bot_s``, the lower node, so it conducts over the whole bottom-node range. The small-signal benches anchor the floating plates at the level that the transient shows.
     - project rows ``small_cds`` and ``small_cds_fullscale`` on ``cds_small``, a 4 mV and a full-scale CDS at both ends of the reset sweep, every gain and corner (small CDS -0.80% at ss_cold to +0.05%, full scale at most 0.67 %FS at ss_hot)
   * - 18
     - ``p_top`` and ``p_amp`` fell at 198 ns, the instant at which the ADC's sample ended. 0.2 ns of skew moved the output by 3.8 to 5.2 mV (ss_cold, ss_hot), five times the 0.1% band.
     - serious
     - The datasheet puts the ADC's sampling edge 2 ns before those falls, and the bench ADC load has its own bottom-plate switch that opens at 196 ns.
     - every transient bench reads the output at 196 ns through the ADC load with its switches
   * - 19
     - In power-down the series switch opened the ``iref`` path, and the bench's ideal 10 uA source drove the pin to 6.5 V (tt) and 8.7 V (ss_cold) on a 1.8 V device.
     - serious
     - ``iref`` is diverted to ``vss`` in power-down, and the benches feed it from a PMOS mirror on ``vdd`` with a real compliance.
     - ``startup`` from ``en`` low prints the pin's voltage while off (1.5 to 2.6 mV over the corners)
   * - 20
     - The noise row had 2% margin (342.3 of 350 uV at ff) before extraction and before the new scheme.
     - minor
     - Estimated again by the same method after the scheme change, with the small-signal anchors at the transient levels, and on the extracted core.
     - ``noise`` at 85 C (339.5 uV at ff, 319.8 uV at tt)
   * - 21
     - Bootstrapped column switch, tops joined in reset: at gains 0.5 and 1 the deselected units' capm plates were tied to the bottom node, which brings select PMOS n-well junctions and closed tie NMOS channels onto the node that holds the sample (about 45 dB at gain 0.5, 49 dB at gain 1). A psrr bench at gain 2 alone never sees it.
     - serious
     - A deselected unit's capm plate is parked on ``vcm``, and ``psrr`` runs all three gains.
     - ``psrr`` at gains 2, 1 and 0.5 (at least 52.3 dB at gain 2, 55.4 dB at gain 1 and 58.9 dB at gain 0.5, tt)
   * - 22
     - Bootstrapped column switch: at ``p_shr`` rising the bottom node still holds the previous crowbar level, 0.25 to 0.43 V below the new column level, while the gate is already ``col`` plus about 1.85 V, 2.1 to 2.3 V across the oxide for about 1 ns every cycle at 1.98 V.
     - serious
     - The switch closes un-boosted. The boost capacitor follows ``col`` through a slow transmission gate, so the gate reaches ``col`` plus the stored supply only after the bottom node has caught up, and the crowbar is boosted from its lower node.
     - project row ``gate_stress`` on ``gate_stress``, every corner (at most 1.83 V at ff_cold)
   * - 23
     - Bottom-plate sampling restored: select switches on the top plates would put about 64 fF of supply-tied parts on the floating top node, which then holds the sample (36 dB at gain 2).
     - serious
     - Select switches on the met3 side and a minimum NMOS tie in that scheme. The scheme was not kept.
     - note "Bottom-plate sampling restored"
   * - 24
     - Bottom-plate sampling restored: the CM kick (Cb' + Ctp)(V* - vcm) / CF is about -75 mV at ss_cold and +70 mV at ff_hot, and 21 to 27 mV even with ideal switches.
     - serious
     - A switched Ck driven from a replica of V* brought it to 48.4 mV at worst against the 50 mV row. The scheme was not kept.
     - note "Bottom-plate sampling restored"
   * - 25
     - Bottom-plate sampling restored: the pixel transfer path (the column switch's release, which scales with ``vdd``, while FD is still connected) remains, about 0.17 mV at the output for the 50 mV tone.
     - serious
     - In the kept scheme the bootstrapped column switch releases a charge set by its stored supply on a 4 um device, about 30 uV at the output for the tone at gain 2, and no column-side dummy is needed.
     - ``psrr`` (at least 52.3 dB at gain 2, 55.4 dB at gain 1 and 58.9 dB at gain 0.5, tt)
   * - 26
     - Clamping the top plates to the OTA's own reset virtual ground V* instead of ``vcm`` would auto-zero the OTA.
     - rejected
     - Not built. V* follows the supply one to one through loop B, so two clamps 40 ns apart put C / CF times the supply change between them at the output, about 25 mV for the 50 mV tone. A quiet replica of V* would be a different thing.
     - none
   * - 27
     - With ``en`` low and the phases still running, the outputs float near 1.5 V, the CF output plates move to them at every ``p_amp`` edge and lift the OTA inputs above ``vdd`` on their weak pull-ups: 2.14 V at tt and 2.36 V at ff_hot, across the oxide of the reset switches, whose gates are at 0 V in ``p_amp``.
     - serious
     - The timing generator must hold every phase low while ``en`` is low (datasheet, "Requirements on the surroundings"). No circuit fix was tried, because the sampler has no ``en`` pin to hold its switches open.
     - ``powerdown`` (off_input_max_v)
   * - 28
     - The first conversion after ``en`` rises is wrong (31.5 %FS at ss_hot), since the reset phase of that conversion ends 96 ns after ``en`` and start-up takes up to 176 ns.
     - minor
     - The first conversion after ``en`` rises is discarded (datasheet, "Power-down and bad inputs"). The second is within 0.55 %FS at every corner run.
     - ``powerdown`` (first_err_pct_fs, second_err_pct_fs), ``startup``
   * - 29
     - The ``psrr`` row ran its 20 mismatch samples at tt only, so the slow corners were never judged. With nominal devices gain 1 read 45.5 dB at ss_hot and 49.3 dB at ss_cold, gain 0.5 48.2 dB at ss_hot.
     - serious
     - A deselected unit's capm plate is kicked by the bottom node when the column switch closes and must return to ``vcm`` through its park switch before isolation. The 2/0.15 park NMOS, whose drive follows the supply, left 1 to 2 mV of residue at ss_hot with a 16 ns time constant. The park PMOS is now 16/0.35, whose drive is set by ``vcm`` (note "Supply rejection at the slow corners: the parked units"). The ``psrr`` bench also drives the gain pins through the supply.
     - locked row ``psrr_corners`` on ``psrr`` at every corner and gain, nominal devices (at least 56.0 dB at tt, 57.7 dB at ss_hot and 60.0 dB at ss_cold, every gain); ``psrr`` over 20 samples at tt (at least 55.8 dB)
   * - 30
     - The noise estimate used design values: the held charge weighed ``inp`` by 1.3 and the kT/C term took C = 2 pF and CF = 1 pF at every corner, so the bench could not see the MIM value at the corner or a change of the input node (30 fF more moved it by 0.3 uV). Read at the corner, the row was missed at ff (376.1 uV).
     - serious
     - The bench reads the bank, CF and each summing-node stray from a replica of the sampler and stage 1 at the corner, and the OTA was reworked for noise: CC 6 pF, a 120 um input pair, longer stage-1 mirrors and 4 um reset switches (note "Noise: held charge and kT/C from the capacitances at the corner"). 30 fF more on each input now moves the estimate by about 3 uV. The 5% margin was not reached: two further attempts that got under 332 uV broke settling or the common-mode loops.
     - ``noise`` at 85 C (339.4 uV at ff, 85 C, against 350 uV)
   * - 31
     - The model bench wrote the corner's header before each deck's own ``.param vdd=1.8``, so every corner ran at 1.8 V.
     - serious
     - The corner's parameters come after the deck's, each deck prints its supply, and the bench fails when it differs from the corner's (note "Model bench: every corner ran at 1.8 V").
     - ``model`` at every corner (at most 0.69 mV at ff_hot, each corner at its own supply)
   * - 32
     - ``settle_fast`` took its band around the output at the read instant, while the output was still moving 0.4 to 1.9 mV/ns, so it read 46.3 ns for a true 52 to 69 ns.
     - serious
     - Both settling benches run the step again with every phase held from 1 ns before the read instant and take the band around the end of that run. A test with a tail still moving at the read instant is in the measurement tests.
     - ``settle`` (78.0 ns at ss_hot), ``settle_fast`` (stretch, 77.6 ns at ss_hot, missed)
   * - 33
     - The double-injection tests set tv = ti, where the loop-gain formula equals simpler wrong ones, and several model equations passed one-line mutants.
     - serious
     - Loop-gain cases from a known T with impedance ratios other than 1, a loop with two falling unity crossings, model cases for each equation, and readers that refuse a garbled time column. Every mutant tried was caught.
     - tests/test_measure.tcl, tests/test_model.tcl, tests/test_model_measure.tcl
   * - 34
     - The swing row's ``out_of_reach`` held prose where signoff expects record files, so it was reported as an error.
     - moderate
     - One record file an attempt, with the change, the command, the commit and the figures.
     - ``signoff run signoff/wrac_out.toml`` (out of reach, 4.48 dB at ss_cold)
   * - 35
     - ``gate_stress`` took the signed maximum of gate minus terminal, so negative excursions (-1.67 V at ff_hot) were not judged.
     - moderate
     - The row judges the magnitude, with a known-answer test where the negative excursion is the larger.
     - ``gate_stress`` (at most 1.83 V at ff_cold)
   * - 36
     - Modes: doubling ``iref`` or running it at 1/80 moves settling, margin, the CM loops, the nulling zero and noise far off their rows. A mode is a design change, not a bias setting.
     - for the modes
     - No mode is built. The channel is specified at 10 uA of ``iref`` only.
     - none
   * - 37
     - While the bottom nodes float, the top plates move from ``vcm`` to V*, which follows the supply, so any capacitance difference between ``bot_r`` and ``bot_s`` to any net puts about 44 to 50 uV per fF on the output at gain 2 for the 50 mV tone. The crowbar's boost circuit already sits on ``bot_s`` alone.
     - serious, for the drawn sampler
     - Not built yet. The sampler is still a schematic with estimated wire loads, and its layout must match the bottom nodes within 0.5 fF to every net.
     - none yet, since the sampler is not drawn
   * - 38
     - At every switch edge the boost capacitors' bottom plates swing 0.2 to 0.44 V below ``vss``, so the start and follower devices see 2.1 to 2.2 V at ff, and the boost tops fall under ``vdd`` at turn-off, forward-biasing the charge PMOS's p+ to its n-well. ``gate_stress`` watches only the switches.
     - serious
     - Open. A repair that held each bottom plate down until its gate was charged, with an NMOS charge device and a gate-stress bench over every boost device and junction at 10 ps steps, still read 2.08 V at ff_cold and moved the ``model`` row to 7.37 mV at ss_cold in its sign-off run, so it was not kept.
     - listed in signoff/pending
   * - 39
     - Power-down with the phases running lifts the OTA inputs to 2.36 V at ff_hot.
     - serious
     - Open. The datasheet still requires every phase to stay low while ``en`` is low. Gating ``p_amp`` with ``en`` inside the sampler was part of the repair of case 38 that was not kept.
     - ``powerdown`` (off_input_max_v), listed in signoff/pending
   * - 40
     - A saturated pixel at gain 2 at ff_cold: when ``p_amp`` falls, the CF-to-output PMOS's channel charge lifts the floating ``cf_p`` to 2.17 V for 1.8 ns.
     - serious
     - Open. Returning the CF output plates to ``vcm`` as soon as ``p_top`` falls was part of the repair of case 38 that was not kept.
     - listed in signoff/pending
