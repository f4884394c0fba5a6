Design review
=============

The plan of the channel was reviewed before design work began, by reading and hand calculation. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. Rows and benches are those of ``signoff/salta.toml``. A covering item marked *not built* is on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In reset the X− switch sits inside the follower's feedback path. With Ron·C = 1 µs at ss_cold its pole falls at 159 kHz against a 600 kHz GBW, and the phase margin drops to 18 to 28°.
     - blocking
     - A 20 kΩ ``rppd`` resistor ahead of each Cin isolates Cin− from X− above about 400 kHz, so the X− reset path may have up to 5 kΩ at ss_cold.
     - ``pm`` row from the ``loop`` bench, which runs through the real ``salta_input`` with Rs and the electrode model, at every corner
   * - 2
     - Thin-oxide gate tunnelling at X. One 10 µm × 1 µm ``sg13_lv_pmos`` at \|VGS\| = 0.4 V draws 4.9 pA at tt and 26 pA at ff_hot (``char/hv_pair.sp``; the plan had 4.2 and 23 pA by hand). Its shot noise, the collapse of the pseudo-resistor and the output drift all follow.
     - blocking
     - Every device whose gate or diffusion touches X is ``sg13_hv``. The headroom was redone for the thick-oxide pair.
     - ``x_leak`` row from the ``leak`` bench (net DC current into X+ and X−), and the ``noise``, ``f_low`` and ``wake`` rows; device facts in ``char/hv_pair.sp``
   * - 3
     - At ff_hot Cf is 180 fF, and a 1.6 TΩ pseudo-resistor gives f_low = 0.55 Hz.
     - major
     - Pseudo-resistor at least 2 TΩ at ff_hot: one sg13_hv_pmos of 0.3 µm by 30 µm, 2.6 TΩ at ff_hot, which gives f_low = 0.34 Hz there (``ac`` bench, schematic).
     - ``f_low`` row from the ``ac`` bench at ff_hot; element curve in ``char/pseudo_r.sp``
   * - 4
     - For an exponential element the DC drop is at least I·R, so 50 fA through 1.6 TΩ leaves 80 mV, and the drop was missing from the headroom stack.
     - major
     - Net DC current into each X node at most 10 fA, drop at most 20 mV, counted in the headroom.
     - ``x_leak`` row, and the ``xp_vcm`` row (X+ − VCM at the operating point, net current over pseudo-resistor conductance with X held by sources) from the ``leak`` bench at each corner
   * - 5
     - The release settling line was below one closed-loop time constant, and the release step was unbounded.
     - major
     - Release line τcl·ln(step/1 mV). Net release step at most 2 mV at every corner, with dummies and matched sides.
     - ``release`` row from the ``wake`` bench, both wakes, at each corner
   * - 6
     - In power-down X+ was grounded through VCM while X− and OUT floated. The next wake stepped X+ alone and left 5.8 mV of decay at OUT.
     - blocking
     - VCM, X+ and X− hold at VCM in power-down, and OUT alone is pulled down.
     - second wake after 10 ms of power-down in the ``wake`` bench, and the ``wake_unequal`` row with one electrode doubled
   * - 7
     - OUT sits inside the 1 mV band during reset, so a late or missing release read as a 20 µs wake.
     - major
     - The wake figure is the later of ``ready`` rising and OUT's last entry into the band, and fails when ``ready`` never rises.
     - ``wake`` row, and the tcltest cases ``wake-late-release``, ``wake-no-ready`` and ``wake-ready-later`` in ``tests/measure.test``
   * - 8
     - Power-down current taken only from a cold start never fires the start-up, so a bias cell that stays on after a burst reads as off.
     - major
     - The ``powerdown`` bench measures after a full wake and return, with the clock running until ``bias_en`` falls, and from a cold start. The worse is the figure.
     - ``pd_current`` row and the planted fault ``tests/faults/bias_kick_ungated.patch``, which leaves the start-up kick switch on in power-down
   * - 9
     - The output-stage tolerance contradicted the gm3 rule, and the output-pole ratio held only at tt.
     - major
     - gm3 at least 280 µS at its lowest corner, output quiescent 28 µA within ±30 %.
     - ``pm`` row at ss_cold and ff_hot; gm3 and quiescent current in ``char/amp_ol.sp``
   * - 10
     - The reference line took a time constant for a settling time. At ss_cold τ = 4.4 µs, and 0.1 mV takes 36 µs.
     - minor
     - τ at most 2.5 µs at ss_cold, since halved (second review, case 3).
     - ``wake`` row at ss_cold; ``char/ref_settle.sp``
   * - 11
     - The drift line counted leakage into X− only.
     - minor
     - Drift budget 2·I/Cf.
     - ``wake`` row and ``x_leak`` row for both nodes
   * - 12
     - A 20 pF Cin is larger than one ``cap_cmim`` may be.
     - minor
     - Cin is several repeated instances, never ``m=``.
     - the ``salta_input`` schematic, and the planted fault ``tests/faults/cin_instance_short.patch``, which the ``model_gain`` row catches. The input network is not drawn, so it has no LVS.

Review of the fixed plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The release step has a random part. kT/C on each floating node and the amplifier noise frozen at release give millivolts at OUT, which the noiseless transient can't show.
     - major
     - The bench bounds the deterministic step. The random part is estimated from ``.noise`` of the reset configuration and stated with its 3σ wake.
     - ``release`` row; the estimate is ``benches/frozen_noise.sp``, then ``char/reset_noise.sp``, and the ``wake_frozen`` row now holds the wake with it
   * - 14
     - Pulling VCM and OUT to VSS in power-down makes each wake push Cin·VCM into each lead. With one lead at twice the other's impedance, 3.3 mV are left at OUT at 1 ms.
     - blocking
     - VCM holds on its filter capacitor, X+ and X− are held at VCM, and OUT alone is pulled down.
     - second wake of the ``wake`` bench, and the ``wake_unequal`` row
   * - 15
     - A ratio of 0.20 fits only if the pair's \|VGS\| is at most 0.70 V at ss_cold. The swing line also left out the two pseudo-resistor drops.
     - major
     - The pair is wide (W/L 429, n-well tied to the tail), 0.61 V at ss_cold, and the swing line counts the drops.
     - ``cmrr`` row at ss_cold, ``xp_vcm`` row, and ``char/hv_pair.sp``
   * - 16
     - The tail current and gm1 were left from the thin-oxide pair, which gives a lower GBW.
     - minor
     - Tail 2.2 µA, gm1 27 µS, and the thermal line counts the load.
     - ``noise`` row and ``loop`` bench

A bias resistor in ``rhigh`` would spread GBW over the corners half as much again as ``rppd``, so the bias resistor is ``rppd``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a long power-down at ff_hot a floating VCM drains. At the next wake it rises by a large step, and with unequal electrodes the charge it pushes through Cin leaves millivolts at OUT for milliseconds.
     - major
     - An always-on ``rhigh`` keep-alive divider of about 0.1 µA with the same ratio keeps VCM driven in power-down.
     - ``wake_unequal`` row, which starts from the power-down operating point with one electrode doubled; ``char/ref_settle.sp`` (VCM after 1 s asleep)
   * - 2
     - A release at the peak of an R wave stores that level, so when the ECG returns to its baseline OUT goes below its lower swing limit and clips until the pseudo-resistor recovers.
     - major
     - The input range is stated relative to the level at release, and the user repeats the reset when OUT reaches its lower limit. Released on a 2 mV peak, OUT moves 199 mV down on the baseline at ss_cold (to 17 mV) and stops at 115 mV at ff_hot, and a repeated reset brings it back within 0.37 mV of the first wake's level (schematic).
     - ``release_peak`` bench and its project row
   * - 3
     - Over the reset bandwidth the frozen noise is larger than first estimated, and the 3σ wake passes 100 µs.
     - major
     - The divider current was doubled to 12 µA, so VCM settles with τ = 0.78 µs at ss_cold, and the benches' hold falls from 24 to 10 cycles. The frozen charge is estimated from ``.noise`` of the reset configuration: 4.1 mV rms at ss_cold, and the 3σ wake, ready plus τcl·ln(3σ + deterministic step), is 98.8 µs at ss_cold, 79 µs at tt and 67 µs at ff_hot (schematic estimate, not a transient).
     - ``benches/frozen_noise.sp`` (then ``char/reset_noise.sp``) at each corner, now inside the ``frozen_wake`` bench and its ``wake_frozen`` row; the ``ac`` bench's f_high for τcl, the ``wake`` bench for ready and the step, and ``char/ref_settle.sp``

Review of the first landed channel
----------------------------------

The channel of commit 8dd4010 was run at the crossings of the specification's ranges, under fixed-seed mismatch and with stimuli that its benches did not use. Figures below are from the schematic unless they say extracted. "Crossing" means ff devices, bcs passives, 70 °C and 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1.1
     - CMRR under 50 dB at the crossing: 48.8 to 54.7 dB over 20 samples, 52.2 dB without mismatch. The 4 µm / 40 µm load held n1d at 0.43 V, M2 kept 0.18 V below the tail, and the pair's drains were 95 mV apart.
     - major
     - M3, M4 and M13 at W/L 0.4 (12 µm / 30 µm and 43.2 µm / 30 µm), M10 and M15 doubled in width. n1d sits at 0.26 to 0.30 V and v1 within 60 mV of it. Without mismatch CMRR is 89 to 96 dB on the schematic and 80 to 81 dB with the extracted amplifier, and the worst of 20 samples at the crossing is 79.1 dB (extracted). A first trial at 16 µm / 40 µm slowed the reset follower and gave a 12.5 mV release step at ss_cold (``doc/failures.md``). Phase margin, wake and the 3σ wake estimate were run again (rows below and the datasheet).
     - ``cmrr_low_supply`` row (ff_hot at 1.08 V, 20 samples), ``cmrr`` row and its transient twin ``cmrr_tran`` (100 mVpp of 50 Hz common mode after a wake), ``pm`` row
   * - 1.2
     - The single pseudo-resistor element conducts forward when OUT is below X−. After a wake at ff_hot a −1 mV step kept 49 to 68 % of its size after 100 ms, +1 mV 93 %. The small-signal ``ac`` bench could not see it.
     - major
     - Two elements back to back per side, their shared n-well on the middle node so that the element at VGS = 0 also has VBS = 0 for either sign, and a small reset switch on each middle node, which the junctions couple to OUT's step at every wake. The small-signal benches and the ``leak`` bench tie the middle nodes with the 1e21 H operating-point aid.
     - ``droop`` row (±1 mV steps after a wake, at least 73 % kept after 100 ms, 10 samples at every corner; worst 92.6 % at ff_hot, extracted amplifier), ``f_low`` and ``f_low_gmin`` rows, ``wake`` row
   * - 1.3
     - Release step over 2 mV under mismatch: 1.28 to 2.49 mV at ff_hot over 20 samples, 1.92 mV without mismatch.
     - major
     - MDUMMYN at 3.13 µm against 3 µm for MDUMMYP balances the charge of the two islands. With 20 samples the step is at most 1.03, 1.03 and 1.08 mV at tt, ss_cold and ff_hot (extracted amplifier, ``.ci/run`` of commit ae3cc66).
     - ``release`` row with 20 samples
   * - 1.4
     - A short hold leaves OUT at a rail with ``ready`` high: hold = 0 at 1 MHz sticks at every corner, hold = 10 at 2 MHz at ss_cold.
     - blocking
     - The sequencer raises any hold below 10 cycles to 10, so the reset lasts at least 10 cycles of ``bias_en``. The follower settles to 10 µV at OUT 10.8 µs after ``enable`` at ss_cold, and the release comes 11.5 µs after ``enable`` at 1 MHz. The datasheet states the clock as 1 MHz ± 10 %.
     - ``wake_short`` and ``release_short`` rows (hold = 0 on the pins), ``wake_long`` row (hold = 127), ``wake`` row at hold = 10
   * - 1.5
     - A 300 mV electrode step 3 µs before ``enable`` lifts VCM from 0.240 to 0.351 V, and the wake takes 0.70 to 0.76 ms.
     - major
     - No fix inside the channel. With VCM held by 100 Ω to an ideal source (a bench-only trial), the wake still took 733 µs at tt. The step leaves Cin/Cel · 300 mV = 128 µV on the electrode capacitor, which relaxes with 51 kΩ · 47 nF = 2.4 ms whatever the islands are held to. The datasheet states the recovery. A step 10 ms before the wake leaves the wake at 12.5 µs.
     - ``wake_estep`` row (step 10 ms before the wake); the 3 µs case is recorded in ``doc/failures.md``
   * - 1.6
     - Cf+ returned to VCM = 0.2 · VDD and coupled 1 % of the supply ripple onto X+, about 55 dB of PSRR at 50 Hz, with no row.
     - minor
     - Cf+ returns to vss, and X+ sees VCM only through the pseudo-resistor pair.
     - ``psrr`` and ``psrr_tran`` rows (at least 60 dB, a bound of the project's own), PSRR in the datasheet
   * - 1.7
     - Wire loads were missing on xp, xn, vbp, vbn, c1, c2 and enb. The bias's vbn branch burnt 1 µA and drove no gate. The bottom plates of Cin and Cf sit on X. The output stage ran at 19.2 µA at ss_cold and 38 µA at ff_hot against 28 µA ± 30 %. M15 kept 12 mV of saturation margin at the crossing.
     - minor
     - The amplifier is drawn and simulated from its extracted layout, so its wire loads come from extraction. vbp and vbn got 10 fF each in the bias, and the vbn branch (MP3, MN3 and its clamp) is gone: vbn is the core's own nmos gate, which no block loads. The plates stay as they are in the schematic, because the kit's 55 mΩ top-plate resistor on X leaves about 2 fA of solver round-off there and the model has no bottom-plate capacitance; they are turned when the input network is drawn. The output current follows the bias current by design, since gm3 must track gm1 for the output pole, and it now spans 18.9 to 38.0 µA over ss_cold to ff_hot (schematic); the budget is read as gm3 ≥ 280 µS at the corner where it is lowest, which the ``pm`` row covers. M15 now keeps 46 mV at the crossing.
     - ``leak`` rows, ``pm`` row, the amplifier's extracted netlist in every bench
   * - 2.1
     - ``powerdown`` printed its cold-start figure even when the wake and return never happened.
     - major
     - The bench prints ``i_cold_ua``, ``i_after_ua`` and ``i_ua`` only when the bias was off in the cold window, ``ready`` rose during the wake, and bias and ``ready`` were low after the return. Otherwise the row has no figure and fails.
     - ``pd_current`` row, and the planted fault ``tests/faults/bias_kick_ungated.patch``
   * - 2.2
     - The posts had no tests, and mutants of them passed. ``phase_margin`` took the first unity crossing.
     - major
     - Each post is a procedure in ``scripts/measure.tcl`` with tcltest cases on tables in ``tests/cases``. ``phase_margin`` takes the last crossing, ``read_table`` refuses nan and inf, and the posts fail without ``SIGNOFF_DIR`` or ``SIGNOFF_VDD``. Each mutant of the review was run against the tests and fails them.
     - ``tests/posts.test``, ``tests/measure.test``, ``tests/loop.test``
   * - 2.3
     - ``.ci/run`` did not install python3 or the Perl modules that Verilator needs.
     - minor
     - It installs ``python3`` and ``perl`` and checks the modules.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - 2.4
     - Open items were missing from ``signoff/pending``.
     - minor
     - The pending list now holds every unbuilt part, and the crossings run is recorded in ``doc/crossings.md``.
     - ``signoff/pending``
   * - 2.5
     - ``start_us`` was the supply ramp alone. The leak figures sit at the solver's resolution. The X− drop had no row. Figures disagreed between documents. The typed-out symbols were not marked, and nothing checked that typed-out files match their scripts.
     - minor
     - ``startup`` prints ``start_enable_us`` and ``start_ramp_us`` beside ``start_us``. The leak figures are stated as bounds at the solver's resolution: with ``abstol`` at 1e-18 or 1e-20 the ``leak`` bench lost its operating point at tt and ff_hot, and at 1e-17 its figures stayed at the same level of noise. The ``xn_out`` row bounds the X− drop. The symbols say they are typed out, and ``[[rebuilt]]`` entries compare every typed-out file with a fresh one.
     - ``startup``, ``xn_out`` and ``rebuilt`` checks
   * - 3
     - The crossings had not been run.
     - major
     - ``make crossings`` runs each block's bench at six crossings and writes ``doc/crossings.md``.
     - ``doc/crossings.md``
   * - 4
     - The amplifier was not drawn.
     - major
     - ``layout/salta_amp.tcl`` draws it in Magic with a common-centroid input pair and dummies, interdigitated mirrors, the Miller networks and substrate ties. ``signoff/salta_amp.toml`` checks DRC, LVS and its phase margin, and every bench of ``signoff/salta.toml`` simulates the extracted amplifier. ``scripts/rules.tcl`` measures LU.b and the wide-metal spacing rule.
     - ``signoff/salta_amp.toml``, ``tests/rules.test``, the layout fault ``tests/faults/layout_swapped_finger.patch``

Review of the model, the sequencer's benches and the flow
---------------------------------------------------------

These cases were found while the model, the sequencer's self-checking bench, its reset test and its flow were built, by running the channel at the edges of the clock range and by reading the model's wake against the transistors'. No separate reviewers took part in this round. Figures are from the extracted amplifier unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - At 1.1 MHz, the top of the datasheet's clock range, with ``enable`` just ahead of a clock edge, the minimum hold of 10 released the reset 10.0 µs after ``enable``. At ss_cold the follower was still ringing there, and the release step was 0.94 mV without mismatch, against 0.10 mV at 1 MHz. With the random part of up to 1 mV it could reach the 2 mV limit.
     - major
     - The sequencer's minimum hold is 11 cycles, so the earliest release comes 10.9 µs after ``enable`` (0.09 mV). Every wake at hold 11 or less takes 1 µs longer, 13.5 µs at 1 MHz. The later release at 1 MHz also lands on a larger deterministic step at ss_cold (0.32 mV against 0.10 mV), so the 3σ wake estimate there grows from 98 to 99.6 µs, just under the limit. It is an estimate from ``.noise``, and no row holds it.
     - ``wake_fast`` row at every corner and ``release_fast`` row (10 samples at every corner, worst 0.91 mV), ``wake_short`` and ``release_short`` rows; the bench's reference reads the minimum from the RTL (``rtl-hold-min`` in ``tests/sequence.test``)
   * - 5.2
     - The model's X nodes had no operating point: the pseudo-resistor's 4.4 fS lies below ngspice's current tolerance, so the amplifier stages of the model saturated.
     - major
     - The model writes each X node's charge balance divided by Cf. Its output clamp keeps a small slope beyond its limits, so Newton's steps stay finite.
     - ``model`` bench at every corner, ``model_gain`` row
   * - 5.3
     - The model switched X− only on ``rst``. With the sequencer's outputs low before its own reset, X− sat at 0 V at power-up and jumped to VCM through Cin, which left 0.1 mV on the electrode and a 3 mV drift after the first wake.
     - major
     - The model closes its X-side switches whenever ``en`` is low or ``rst`` is high, as ``gate_x`` does in ``salta_input``, and its output drive follows the bias level.
     - ``model_wake`` row, and the release step that the ``model`` bench prints beside the transistors'
   * - 5.4
     - With hold at 11 or less both wakes end when ``ready`` rises, so the ``model_wake`` row agrees by construction and cannot see the dynamics inside the reset.
     - minor
     - The ``model`` bench also prints the follower's settling with ``ready`` left out, for both. It agrees within 22 % at tt and ss_cold. At ff_hot the transistors' release kick (under 1 µs outside the 1 mV band) is not in the model, which reads 4.1 µs against 12.5 µs. This stays a stated limit of the model.
     - ``settle_us`` and ``transistor_settle_us`` of the ``model`` bench, printed and not gated; the datasheet's model section
   * - 5.5
     - ``rst_n`` releases every register of the sequencer asynchronously, and the RTL has no reset synchroniser. A release close to a clock edge can leave the synchroniser's first flop or the count metastable.
     - minor
     - Not fixed. The flow bounds ``rst_n`` and ``enable`` to 10 ns and times no recovery or removal, and the datasheet asks for ``rst_n`` to be released with the clock stopped or well away from a rising edge. A synchronised release is the fix if the SoC needs ``rst_n`` while the clock runs.
     - ``seq_reset`` row (no unknown output after reset), ``seq_setup`` row; the datasheet's sequencer section
   * - 5.6
     - The upper corner and the follower's phase margin were small-signal figures only, and no bench drove the channel near the edges of its input range on transistors.
     - minor
     - The ``steps`` bench applies +8 mV, back to 0 and −1.8 mV after a wake and measures the gain and the upper corner from each rise (39.97 to 39.99 dB, 4706 to 8605 Hz). The ``amp_step`` bench steps the drawn amplifier's follower 100 mV up and down (overshoot 2.1 to 3.7 %).
     - ``step_gain_up``, ``step_gain_down``, ``step_f_high_up`` and ``step_f_high_down`` rows; ``amp_overshoot_up`` and ``amp_overshoot_down`` rows of ``signoff/salta_amp.toml``


Review of the signed-off channel
--------------------------------

A review of the signed-off channel added to the netlists what the silicon has and they left out, timed the wake with the noise that the release freezes, ran the amplifier's layout through rules that the sign-off does not run, and mutated the model, the sequencer and the measurements. Figures are from the extracted amplifier with the other blocks as schematics unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6.1
     - Each pseudo-resistor pair's n-well sat on its floating middle node with no junction to the substrate in any netlist. With the kit's well diode in, ff_hot gave f_low = 4.1 Hz, X+ − VCM of −71 mV and 806 fA into X. The small-signal benches' ties on the middle nodes hid it.
     - blocking
     - Each well is driven by a unity-gain buffer whose thick-oxide gate is all that touches the middle node, and its junction is in the schematic as the kit's ``isolbox`` with the p-well on the n-well (32 µm × 2.5 µm). The ``ac``, ``ac_gmin``, ``leak``, ``noise``, ``cmrr`` and ``psrr`` benches have no ties on the middle nodes, and the ``droop`` and wake benches never had any.
     - ``f_low``, ``f_low_gmin``, ``x_leak``, ``xp_vcm``, ``xn_out`` and ``droop`` rows at every corner; the planted fault ``tests/faults/well_on_middle_node.patch`` (wells back on the middle nodes), caught by ``f_low``
   * - 6.2
     - The wake benches were noiseless. With ±3σ of the corner's own ``.noise`` estimate of the frozen release charge injected on X, the wake took 75.6, 95.8 and 62.9 µs at tt, ss_cold and ff_hot, worse sign.
     - major
     - Cm1 is 2.7 pF instead of 6.0 pF and Rm1 29 kΩ instead of 9.8 kΩ, which makes the closed loop 2.2 times faster at the same reset-loop margin.
     - ``wake_frozen`` row (``frozen_wake`` bench, 20 mismatch samples at every corner) and its stretch row at 50 µs
   * - 6.3
     - The noise that a 10 pF sampler takes from OUT, 0.5 Hz to 100 MHz, was 6.1 to 7.04 µVrms referred to the input, over the limit at ff_hot, and the faster loop of 6.2 raised it to 8.4 µVrms at tt (schematic).
     - major
     - An output filter block, ``salta_out``: 4.1 MΩ of ``rhigh`` in series with OUT, shorted by a transmission gate until the sequencer's new ``filter_on`` output rises 48 cycles after the release, and 2 pF on the amplifier's output to hold it against the outer switch's charge at release.
     - ``sampled_noise`` row from the ``noise`` bench at every corner; ``release`` and ``wake_frozen`` rows for the filter's own effects
   * - 6.4
     - The first-stage mirror node carries M3, M4 and M13 at L = 30 µm, and its pole (175 to 190 kHz) lies below the reset-loop crossover, where the port note had put it near 1 MHz.
     - minor
     - Not fixed. A shorter mirror raised the input noise to 5.6 µVrms at tt, and a shorter M13 took the margin to 51.6° (both schematic). The port note now gives the simulated pole.
     - ``char/mirror_pole.sp`` at each corner; ``pm`` and ``amp_pm`` rows for the margin that results
   * - 6.5
     - NW.b1: the pair's well and the vdd well were 1.60 µm apart against 1.80 µm, and the kit's deck joined their nets through Mtail's channel. The pair had no guard ring, the nearest contacted tie 64.5 µm away. Minvn's gate failed the kit's antenna rule at a ratio of 303. The project's LU.b check counted uncontacted p+ as ties. Nothing checked the common centroid. Half the layout's area was empty.
     - major
     - A contacted p+ ring to vss round the pair, which leaves 2.1 µm between the wells. Long gate stubs go up to Metal5. ``scripts/rules.tcl`` measures NW.b1 between wells of different nets and LU.b to contacted ties only, ``scripts/centroid.tcl`` measures the matched pairs' centroids, and ``make rules`` runs the kit's ``antenna.drc``. The capacitors sit over the resistors and NMOS stacks, 23,700 µm² before the Cm1 change.
     - ``make rules`` in ``make test``, ``tests/rules.test``, and the planted fault ``tests/faults/layout_centroid_slip.patch`` in ``signoff/salta_amp.toml``
   * - 6.6
     - The model's wake row could not fail, since both wakes end when ``ready`` rises. A model with a quarter of the GBW passed it. The model lacked the release kick, its slew came from a step too small to saturate, and a record's sine at ff_hot was clipped.
     - major
     - The ``model`` bench's wake error is the worst of the noiseless wake, a step after the wake and the wake with ±3σ of the frozen noise as a lead step. The kick, ``r_switch`` and the slew are fitted from runs. The records refuse a case that reaches an output limit.
     - ``model_wake``, ``model_f_high`` and ``model_release`` rows; tests in ``tests/model.test`` and ``tests/record.test``
   * - 6.7
     - The sequencer bench read its minimum hold from the RTL under test and exited 0 on failures, and ``enable`` fanned out after one flop.
     - major
     - The bench holds its own minimum and checks the RTL's constant against it. Both logic benches exit 1 on any failure. Only the second flop's output fans out.
     - ``seq_bench`` and ``seq_reset`` rows, ``tests/sequence.test`` and ``tests/seq_reset.test``
   * - 6.8
     - No test ran the step, follower and CMRR posts, 9 of 33 mutants of the measurements survived, and the crossings report judged figures itself.
     - minor
     - Known-answer tests for each post and the model fit. The crossings report gathers the sign-off's own tables.
     - ``tests/steps.test``, ``tests/cmrr.test``, ``tests/model.test``, ``tests/crossings.test``
   * - 6.9
     - The datasheet's input range came from a gain-of-11 sweep and was 1 to 2 % optimistic against the channel's own loop gain.
     - minor
     - ``model/fit_amp.sp`` also sweeps the extracted amplifier closed at a gain of 100, and the ``model`` bench prints the input range about the release level at 10 % gain loss: −2.34, −2.09 and −2.55 mV at tt, ss_cold and ff_hot, and −2.03 mV at ff, 1.08 V, 70 °C.
     - ``range_low_mv`` and ``range_high_mv`` of the ``model`` bench, printed and not gated; the datasheet's input range
   * - 6.10
     - The crossings were run again with the buffered wells and the output filter. At ss devices, 1.32 V, 0 °C and worst-case passives the ``ac``, ``noise`` and ``leak`` benches found no operating point without ties on the middle nodes. At ss devices, 1.08 V, 0 °C and best-case passives the ``leak`` bench read 150 mV for X− − OUT, from a net current at the solver's resolution.
     - minor
     - Not mended. A starting guess at VCM on the middle nodes and wells did not help. Both are listed in the datasheet's open items.
     - ``doc/crossings.md`` (``make crossings``, outside CI)
   * - 6.11
     - Power-down current counted ``vdd`` alone. With the routed sequencer's cells clocked, ff_hot drew 1.58 µA.
     - major
     - Clock gate on every register but the synchroniser, one counter, area mapping, no port buffers.
     - ``pd_current`` row, ``tests/seq_gate.test``
   * - 6.12
     - The datasheet let ``clk`` stop after ``ready``, counted power-down edges one early, and gave no common-mode range or ``vddd`` rule.
     - minor
     - Clock rule from the pins, edges from ``enable``, 100 mVpp common mode, ``vddd`` at ``vdd``.
     - ``seq_tb`` reference model
   * - 6.13
     - In the co-simulated view, ``rst_n`` low from time zero left the gated registers at zero: Verilator saw no edge, so the first wake had no hold.
     - minor
     - Datasheet and view: drive ``rst_n`` high, then low.
     - Datasheet only, not simulated
