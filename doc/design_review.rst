Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan added cases 11 and 12. Cases 13 and 14 were found later, in the first simulations of the blocks, and changed the sampler and the OTA, so they are kept here with the same columns.

Figures in the last column come from the sign-off run named under "Results" in the README, on the schematic netlists at the typical corner unless a corner is named.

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
     - ``cmsweep`` over the corners (worst 27.0 mV at ss_cold), ``settle``
   * - 3
     - Regular-threshold transmission gates have no overdrive between about 0.72 and 1.28 V at ss_cold and 1.62 V, so switches near ``vcm``, the CF-to-output switch and the column switch barely conduct.
     - fatal
     - Every switch is built from lvt devices and sized at ss_cold. The reset and ``p_top`` switches are nfet_01v8_lvt alone.
     - ``settle``, ``gain`` and ``func`` at ss_cold (51.4 ns, -0.72%, 0.84 %FS), and the range crossings
   * - 4
     - An NMOS clamp's channel charge and overlap feedthrough follow ``vdd`` at the two clamp instants, 40 ns apart, so a supply tone becomes a differential error without any mismatch.
     - serious
     - The clamps are pfet_01v8_lvt alone, whose channel charge is set by ``vcm`` - Vt and their overlap feedthrough is held under 11 fF/V.
     - ``psrr``, 20 mismatch samples (41.3 dB at tt, worst of 20 samples, not met and listed as open)
   * - 5
     - Noise was counted with the input devices alone and one side of the CF term.
     - serious
     - CC = 3 pF, B = 1, mirror and CMFB gm at or below 0.3 of the input gm, and every term counted. Our estimate also multiplies the noise held on the summing node by (CF + C + CP) / CF, which the budget line for it did not.
     - ``noise`` at 85 C (324.7 uV at tt, 342.3 uV at ff)
   * - 6
     - Phase margin at beta = 1 was budgeted with the amplify-phase load. In ``p_rst`` the output also carries CF and the input node, and the reset switch and the diode-load mirror add poles.
     - serious
     - The second stage runs about 400 uA per driver and RZ places the zero on the reset-phase second pole. Margin is measured in both phases at every gain.
     - ``loop`` (at least 75.0 deg at tt, 60.6 deg at ff_hot)
   * - 7
     - The column line cannot settle in the sample window with a typical 10 to 20 uA pixel bias, and the previous crowbar level carries into the next cycle as lag.
     - serious
     - The datasheet requires 150 uA of column current and a follower gm of at least 1 mS, and the column switch keeps Ron times 2 pF under 1 ns at ss_cold.
     - ``func`` with dark and full-scale pixels alternating (at most 0.18 %FS at tt)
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
     - ``cmsweep``, fs_err_pct (at most 0.66 %FS at tt, 1.63 %FS at ss_cold)
   * - 12
     - Each clamp passes up to 1 pC of signal-dependent charge into ``vcm``. Behind 1 kohm and 100 pF the reference has not recovered when the next bank is sampled, so the previous pixel leaves a ghost of about 16 mV at the output, and a bench with a stiff source hides it.
     - serious
     - The datasheet requires a ``vcm`` source of at most 50 ohm with at most 1 nF of decoupling, and every transient bench uses exactly that worst case.
     - ``func`` with a dark pixel after a full-scale one (at most 0.18 %FS at tt)
   * - 13
     - Because ``p_top`` lets the reset loop replace the top-plate charge, the sample is held on the floating bottom nodes. The column switch's level-dependent channel charge and the voltage-dependent channel capacitance of bottom-node select switches then reach the output, +5.8% of gain error at gain 2 at tt in the first netlist.
     - serious
     - The gain-select switches sit on the top plates, and the column switches are bootstrapped NMOS devices whose gate stands a stored supply above ``col``, so their channel charge does not follow the level and no dummy is needed.
     - ``gain`` at every corner (-0.44% at tt, -0.65% to -0.44% over the corners)
   * - 14
     - A CM feedforward push of exactly B = 1 outran the pull at the fast corners, which made a third common-mode path positive feedback.
     - serious
     - The push mirrors are 34/36 of the detector diode, at L = 2 um, with 40 uA of stage-1 CMFB.
     - ``cmloop`` at every corner (at least 123.9 deg at tt, 110.2 deg at ff_hot)
