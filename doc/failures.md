# Design failures

Each entry gives what failed, its cause and the fix. Figures come from schematic simulations of the named deck at the named corner.

## Amplifier

**Load flicker over the channel limit.** The first mirror load of the input stage (sg13_lv_nmos 2.2 µm / 4 µm) gave 12.8 µVrms of input noise from 0.5 Hz to 1 kHz (`char/amp_noise.sp`, tt), over the 7 µVrms limit by itself. The load is now 4 µm / 40 µm (160 µm², gm 8.4 µS), and M13 has the same length. The amplifier's input noise is 3.2 µVrms at tt.

**Mirror load near triode at ff_hot.** With the long load, the first-stage output sat at 0.16 V at ff_hot and the DC gain fell to 81 dB (`char/amp_ol.sp`). M10 and M15 were given L = 2 µm at a W/L of 1 per finger, which lifts that node to 0.31 to 0.42 V over the corners, and the DC gain is at least 106 dB.

**Flat open-loop response above 100 kHz.** With the short load, the feedforward path through M13 flattened the open-loop gain, and unity gain moved to 1.35 MHz against a 710 kHz gm1/Cm1 line (`char/amp_ol.sp`, tt). The long load puts a pole at the mirror node that rolls this path off, and the response is now close to two-pole. M13 still acts as the pull-down of the push-pull second stage, but its share at high frequency is small.

**CMRR under 50 dB at ff, 1.08 V and 70 °C.** With one electrode doubled and no mismatch, CMRR fell from 60.0 dB at ff_hot to 52.2 dB at 1.08 V, and 5 of 20 mismatch samples were under 50 dB (`cmrr` bench, ff_hot at vdd = 1.08). The mirror load of 4 µm / 40 µm held n1d at 0.43 V, so M2 kept only 0.18 V of source-drain voltage below a tail at 0.61 V, and M1 and M2 saw drains 95 mV apart. M3, M4 and M13 now run at W/L 0.4, which drops n1d to 0.26 to 0.30 V, and M10 at W/L 2 brings v1 within 60 mV of n1d. CMRR without mismatch is now 89 to 96 dB on the schematic and 80 to 81 dB with the extracted amplifier, and the worst of 20 samples at the crossing is 79.1 dB.

**Release step of 12.5 mV at ss_cold with the larger load.** The first load at W/L 0.4 was 16 µm / 40 µm with M13 at 57.6 µm / 40 µm, about 25 pF at n1d. The mirror pole moved down, the reset-loop crossover fell from 416 to 317 kHz at ss_cold, and the follower settled to 10 µV at OUT only 12.1 µs after `enable`, after the release at 11.5 µs. The offset still moving at release is multiplied by the closed-loop gain, so the release step grew to 12.5 mV at ss_cold (`wake` bench; a hold of 127 cycles gave 0.3 mV). At 12 µm / 30 µm, with M13 at 43.2 µm / 30 µm, the follower settles to 10 µV 10.8 µs after `enable` at ss_cold, as with the first load, and the input noise at tt is 3.55 µVrms.

**M15 at the edge of saturation.** At ff and 1.08 V, OUT rests at 0.216 V and M15 (16 µm / 2 µm) kept 12 mV above its saturation voltage. M10 and M15 were doubled in width (W/L 2 and 16), which leaves 46 mV there.

**No gain margin figure.** The loop phase never reaches −180° below 100 MHz, so a measurement at −180° found nothing (`char/amp_loop.sp`). The deck prints the lowest loop phase instead.

## Bias and reference

**Bias output copy 43 % high.** The first vbp output branch copied MN1 with its drain near 0.7 V instead of 0.24 V, and the leakage of the sg13_lv_nmos rises steeply with drain voltage (`char/bias_op.sp`, ff_hot). Each output branch is now an exact copy of one core half, with its own resistor.

**Bias power-down current of 100 nA at ff_hot.** MN2 and MN4 (8 µm wide) leaked 50 nA each with their gates at 0 V (`char/bias_op.sp`). Series switches MSW1 and MSW2 cut it to 5 nA.

**Held VCM 33 mV low at ff_hot.** A 0.5 µm sg13_lv_nmos bottom switch of the divider leaked 20 nA when open (`char/ref_op.sp`). On this kit the sg13_lv_nmos leaks least at 0.13 µm and the sg13_lv_pmos at longer L, so the bottom switch is 0.13 µm and the top switch 0.5 µm, and their leakages nearly cancel. The held level is now within 1.3 mV of the gated one.

## Input network

**First wake of 215 µs at tt.** After the first wake OUT drifted by −1.2 mV/ms for over a millisecond, and it entered ±1 mV of its 1 ms value only at 215 µs (`wake` bench, tt, signoff sim). The n-wells of the X− pseudo-resistor stack sit on OUT, which rises from 0 V to VCM at every wake, and the well junctions carried that step onto the stack's inner nodes (0.42 V and 0.40 V against 0.24 V at release). The elements faced X with their gate and drain, so that charge drained forward into X− at about 0.2 pA. Each element now has its source towards X and its gate and drain towards the driven end (VCM or OUT), so charge on an inner node drains forward to the driven end and only the element's Vgs = 0 current reaches X. Both wakes now take 26.5 µs.

**Frozen release noise over the wake limit at ss_cold.** `char/reset_noise.sp` (now `benches/frozen_noise.sp`) estimates the charge that the opening switches freeze, from `.noise` of the reset configuration: 4.10 mV rms at OUT at ss_cold, 12.3 mV at 3σ. With the closed-loop time constant after release (34 µs at ss_cold, from the `ac` bench's f_high) the 3σ wake was 26.5 + 34 · ln 12.6 = 113 µs with the plan's hold of 24 cycles. Smaller X-side switches (0.6 µm / 3 µm) cut the noise to 3.4 mV rms, but the inner switch sits inside the reset follower loop, and its 190 kΩ made the loop ring: the release step grew to 20 mV at tt and 0.8 V at ss_cold (`wake` bench). The switches stay at 6 µm / 0.6 µm. The gated divider already settles with τ = 0.78 µs at ss_cold, so the benches now set hold = 10 instead of 24, and the wake takes 12.5 µs at tt and ss_cold. The 3σ estimate is then 12.5 + 34.0 · ln(12.3 + 0.3) = 98.8 µs at ss_cold.

**One-sided pseudo-resistor.** The single element per side conducted forward whenever OUT was below X−. At ff_hot it fell from 2.6 TΩ at 0 V to 0.1 TΩ at −100 mV, and after a wake a −1 mV differential step kept only 49 to 68 % of its size 100 ms later, against 93 % for +1 mV. Each pseudo-resistor is now two elements back to back, with their gates and drains on a middle node, so that either sign leaves one element at VGS = 0.

**Droop still one-sided with the pair's well on OUT.** With the X− pair's n-well on OUT, a −1 mV step after a wake at ff_hot kept 74.3 to 75.5 % over 5 mismatch samples, against 92 to 93 % for +1 mV (`droop` bench). When OUT falls below the middle node, the well sits below the source of the element at VGS = 0, and the forward body bias lowers its threshold. Both elements of each pair now share an n-well on the middle node, so that element always has VBS = 0, and both signs keep 92.6 to 94.0 % at ff_hot over 10 mismatch samples. The well's own junction to the substrate is not in the kit's MOS model. It loads the middle node, not X, and its leakage reaches X only through the element at VGS = 0. That leakage turned out to set f_low at ff_hot, and the wells are now buffered (see the last section).

**Drift after every wake with the back-to-back pair.** With its n-well on OUT, the X− pair's gates coupled to the well, and OUT steps from 0 V to VCM at each wake. The middle node rose 0.19 V with OUT, fed X− through the X-side element at VGS = 0 for milliseconds, and the wake took 278 µs at ff_hot (`wake` bench). Each middle node now has a small reset switch (`sg13_hv_nmos`, 0.6 µm / 0.6 µm) to its X node, driven with the X-side switches, so it starts every wake at the X level.

**No operating point with the pair's middle nodes.** In normal operation the middle nodes float between two elements of about 1e-18 S at ss_cold, and 8 of 20 mismatch samples of the `cmrr` bench found no operating point at ss_cold. The small-signal benches tie each middle node to its X node with the same 1e21 H operating-point aid as X.

**Release step over 2 mV under mismatch.** With 20 mismatch samples the `wake` bench gave 1.28 to 2.49 mV at ff_hot, on a nominal step of 1.92 mV. The inner switch of the X− side returns to the T-node, which the outer switch holds on OUT, and X− received about 0.1 fC more than X+. MDUMMYN is now 3.13 µm wide against 3 µm for MDUMMYP. With 20 samples the step is at most 1.03, 1.03 and 1.08 mV at tt, ss_cold and ff_hot, with the extracted amplifier.

**Flipped MIM plates ruin the leakage figures.** With the top plates of Cin and Cf on X, the kit's 55 mΩ top-plate resistor puts 18 S on X, and the solver's round-off through it is about 2 fA. The `leak` bench then read 1.7 fA and a 30 mV drop at tt and found no operating point at ss_cold. The schematic keeps the bottom plates on X, since the kit's model carries no bottom-plate capacitance and no simulated figure depends on the orientation. The plates are to be turned when the input network is drawn, with a leakage measurement that does not rest on X's row of the matrix.

**Wake of 0.73 ms after an electrode step in power-down.** A 300 mV step on one electrode 3 µs before `enable` lifted VCM from 0.240 to 0.349 V at tt, and the wake took 733 µs. A bench-only trial that held VCM with 100 Ω to an ideal source gave the same 733 µs, so the cause is not the node that the wake restores. The step charges the 47 nF electrode capacitor by Cin/Cel · 300 mV = 128 µV, which relaxes with 51 kΩ · 47 nF = 2.4 ms and moves OUT by 4.4 mV over the first millisecond. No circuit inside the channel shortens this. A step 10 ms before the wake leaves the wake at 12.5 µs at every corner (`wake_estep` bench).

## Sequencer and benches

**No operating point at ss_cold.** At ss_cold nearly every bench stopped at its operating point with NaN node voltages (`signoff sim`, each bench). The inner nodes of the three-element pseudo-resistor stacks had conductances near 1e-18 S there, and the solver's round-off moved them by volts from one iteration to the next. Replacing the stacks with ideal resistors made the same decks converge. Each pseudo-resistor is now one sg13_hv_pmos of 0.3 µm by 30 µm, with no inner node (`char/pseudo_r.sp`: 105 TΩ at tt, 2.6 TΩ at ff_hot, and at ±100 mV no less linear than the stack). The `startup` bench, whose two copies still found no joint operating point at ss_cold, starts from zero node voltages instead.

**No operating point in normal operation.** The `ac`, `cmrr` and `noise` benches stopped with "timestep too small" at tt, and the mismatch runs of `cmrr` gave NaN node voltages. X+ and X− rest on pseudo-resistor elements of 2.6 to 1200 TΩ (`char/pseudo_r.sp`), so the femtoampere currents that fix their level lie far below ngspice's current tolerance, and Newton steps at X run away. These benches now tie X+ to VCM and X− to OUT with a 1e21 H inductor, a short at DC and an open at every analysed frequency, and allow 1000 first-pass iterations (`itl1`), which the mismatch samples of `cmrr` need. The DC drop that the tie hides is measured by the `leak` bench, with X held by sources, as `xp_vcm_mv`.


**Channel bench stuck at the sequencer reset at a crossing.** At ff devices with wcs passives (1.32 V, 70 °C) the `channel` bench stopped at 0.101 µs with "timestep too small" in the keep-alive divider (`make crossings`), while the `wake` bench, with the same start, ran. A slower `rst_n` edge and a larger `itl4` did not help. With a first step of 10 ns instead of 1 µs the bench runs at all nine corners and the gain moves by less than 0.001 dB.

**Bench runs overwriting each other.** Two `signoff sim` runs of the same bench at different corners share one run folder, and a run started beside another either emptied its folder or was refused ("another run is using"). Parallel runs of one bench now each get their own `--out` folder.

**A short hold left OUT at a rail with `ready` high.** At 1 MHz, hold = 0 put OUT 0.96 V above VCM at every corner, and holds of 3 to 7 stuck or left millivolts at ss_cold. The reset follower settles to 10 µV at OUT 10.8 µs after `enable` at ss_cold. The sequencer now raises any hold below 10 cycles to 10, and the `wake_short` bench runs with hold = 0 on the pins.

**An early release at the fastest clock.** At 1.1 MHz with `enable` just ahead of a clock edge, the minimum hold of 10 cycles released the reset 10.0 µs after `enable`. At ss_cold the follower was still ringing then, and the release step was 0.94 mV without mismatch against 0.10 mV at 1 MHz (`wake_fast` bench). The minimum hold is now 11, which releases 10.9 µs after `enable` at the earliest (0.09 mV), and every wake at the shortest hold takes 13.5 µs instead of 12.5 µs.

**Planted clamp faults that changed nothing.** Leaving out either pmos clamp of the bias (MCL1 on vpc or MCL2 on vbp) left the power-down current at 0.22 µA at ff_hot, because MSW1 and the remaining clamps still cut every path. The planted circuit fault ties the gate of the start-up kick switch MSU3 to vss instead, which draws 5.7 to 10.7 µA in power-down.

**Sequencer outputs unknown after reset in co-simulation.** The Verilator model reacts to the asynchronous reset only on a falling edge of `rst_n`, so a bench that starts with `rst_n` low leaves the flops at their power-up value. Every bench starts with `rst_n` high and pulses it low from 0.1 µs to 0.3 µs.

**Swapped sequencer pins.** `d_cosim` lists a vector from its top bit down, so the first instance pin is `pins_in[9]`. The wrapper assigns `clk` to bit 9 and `ready` to bit 0 to match the instance order.

**Wrapper comment read as a pragma.** A comment in the wrapper that began with the word Verilator was parsed as a Verilator directive, and the build stopped. The comment was reworded.

**A bench that took its limit from the design.** The sequencer bench read the minimum hold from `HOLD_MIN` in the RTL, so an RTL with a minimum of 5 passed all 38,943 checks while it released the channel early, and OUT still settled within 451 µV. The bench holds its own minimum of 11, and an RTL with another constant counts as a failure (103 failures with 5).

**Logic benches that passed with failures.** `seq_tb.tcl` and `seq_reset.tcl` printed their failure count and exited 0, so `make seq` passed the planted short hold with 269 failed checks. Both now exit 1 on any failure.

**An enable that fanned out after one flop.** The count, `bias_en` and `ready` used the first flop of the synchroniser, which can still be settling from a metastable sample. Only the second flop's output fans out now, and a third flop keeps the bias one cycle past it. The release comes one clock later, and the wake at the shortest hold is 14.5 µs.

**Post scripts without tests.** No test ran `steps.tcl`, `follower.tcl` or `cmrr.tcl`, and 9 of 33 mutants of the measurements survived, among them swapped step names and a step window cut to 95 µs. Each now has known-answer tables and refused inputs.

**A crossings report that judged its own figures.** `crossings.tcl` read the configuration with a reader of its own and held each figure to its limit beside the sign-off. It now runs one `signoff sim` per crossing and reports what the sign-off wrote into its tables.

## Layout

**Resistors missing from the extracted amplifier.** Magic writes `rppd` without the EXTBlock layer (111/0), so LVS found no Rm1 and Rm2. `layout/extblock.py` adds the marker over each resistor cell after Magic writes the GDS.

**Minimum-area and latch-up errors in the first amplifier layout.** The kit's DRC deck found small metal pads under the minimum area, some drawn by the kit's own generators, a latch-up distance error in the input pair's n-well, a thick-oxide width error from thick-oxide ties and spacing errors beside wide dummies. Each was mended in `layout/salta_amp.tcl`, and the deck now finds no error.

**Wells of the pair and of vdd 1.60 µm apart.** The input pair was placed 3 µm above the PMOS region, and after the well margins only 1.60 µm was left between its well on `tail` and the vdd well, where NW.b1 asks 1.80 µm. The kit's deck, as the sign-off runs it, takes `tail` and `vdd` for one net through Mtail's channel and passed it. A contacted p+ guard ring to vss now runs 1.05 µm outside the pair's well, which leaves 2.1 µm, and `scripts/rules.tcl` builds nets that never pass through a channel and checks NW.b1 itself.

**No guard ring around the pair.** The nearest contacted tie was 64.5 µm from the pair's well. The guard ring above is that tie now.

**Antenna on the enable inverter.** Metal3 joined each gate to its wire before any other gate shared the charge, so Minvn's 0.039 µm² gate carried 11.8 µm² of Metal3, a ratio of 303 against 200 in the kit's `antenna.drc`. Long stubs on small gates now go up to Metal5, and `make rules` runs the kit's antenna deck.

**Latch-up distance measured to uncontacted p+.** `scripts/rules.tcl` counted any p+ diffusion as a tie. With every contact removed from the NMOS region's ties it still reported 16.39 µm. Only p+ with a contact on it counts now, and the same copy reports 117 µm.

**Common centroid unchecked.** With the pair's rows set to `AAAAABBBBB`, 17.8 µm between the centroids, the whole `signoff run` of `signoff/salta_amp.toml` passed. `scripts/centroid.tcl` measures the centroids of M1/M2, M3/M4 and M11/M12 from the GDS, and a planted slip of two units is caught by it.

**Half the layout empty.** The capacitors sat beside the device column and left a 69 µm × 239 µm hole. They now sit over the resistors and the NMOS stacks, and the layout is 68.7 µm × 345.7 µm, about half of its former area.

**Layout checks judged a stale GDS.** Magic exits with 0 after an error in its script and leaves the previous GDS in place, so every later check judged the old layout. `make layout` removes the GDS first and fails unless a new one is written.

## Channel model

**No operating point on the model's X nodes.** The pseudo-resistor conductance, 2π · f_low · Cf = 4.4 fS at tt, lies far below ngspice's current tolerance, so Newton stopped on any voltage at X+ and X−, and the amplifier stages saturated at thousands of volts. The model now writes each X node's charge balance node by node, divided by Cf, so the same element appears as 0.022 per second and the operating point is found without ties.

**Newton stuck in the output clamp.** With the output limited by a tanh, a first step that drove the second stage to 10⁴ V left a slope of zero there and gmin and source stepping both failed. The clamp is now two softplus corners with a slope of 10⁻⁶ beyond the limits, which keeps every step finite.

**A 3 mV drift after the model's first wake.** The model first switched X− to VCM only when `amp_reset` was high. At power-up the sequencer's outputs start low until its own reset, so X− sat at OUT (0 V) and then jumped to VCM through Cin, which left 0.1 mV on the electrode's 47 nF and came back ×100 after release. The transistors' gate logic closes the X-side switches whenever `en` is low or `rst` is high (`gate_x` in `salta_input`), and the model now does the same. Its output drive also follows the bias level, so OUT is not held at 0 V while the bias starts, and X− shares charge with the load as in the transistors.

**Output range read with the reference loaded.** The first gain-of-11 sweep returned its divider to VCM, and the 10 kΩ leg loaded the reference, so the gain read 12.6. The divider now returns to a source of its own in `model/fit_amp.sp`.

**Release kick not carried.** At ff_hot the transistors' OUT leaves the ±1 mV band for less than 1 µs at release, a kick from the switch charge before the two sides cancel. The model's release is a single charge step, so its follower settling reads 4.1 µs against 11.5 µs for the transistors at ff_hot (`settle_us` of the model bench). The wake time, which `ready` sets, agrees within 0.01 %.

**A planted Cin fault on the wrong side.** The first planted circuit fault shorted one of the four Cin+ instances. It moved the model's gain by only 0.05 dB, because X+ is a capacitive divider of Cin+ against Cf+ and the gain is set by Cin− over Cf−, so `signoff run` reported the fault as not caught. The fault now shorts one Cin− instance, which takes the gain to about 37.6 dB.

**A model comparison that could not fail.** Both wakes ended when `ready` rose, so the model and the transistors agreed to the sequencer's edge whatever the model's dynamics, and a model with a quarter of the GBW passed. The `model` bench also compares a 4 mV differential step after the wake and the wake with ±3σ of the frozen release noise as a lead step, and the row's figure is the worst of them. The quartered model fails it at 208 % on the step alone.

**A slew fit that measured the feedforward path.** `v_pair` came from the largest slope of a 150 mV step, which the feedforward path's jump in the first 10 ns set, and read 0.228 V, more than the step. The fit now takes the slope between 30 and 70 % of a 200 mV step, 0.051 V, and refuses a value above a third of the step.

**No switch kick at release in the model.** The transistors' OUT dips 0.5 to 1.0 mV for about 10 ns at release before the two sides' switch charges cancel, which the model lacked, and its settling inside the reset read 62 % off at ff_hot. The model now carries that kick, fitted with its time constant from `model/fit_wake.sp`, and `r_switch` is fitted from a step on an input network held in reset.

**A clipped sine in the records.** At ff_hot the offset decays through the 0.18 Hz corner during the record, and the sine sized against the full offset pinned OUT at its lower limit, which read 6.5 % of THD. The edge case now allows for the offset at both ends of the window with 20 mV kept free at OUT, and a case within 10 mV of a limit is refused.

## Benches and records

**False THD from a decaying offset.** At ff_hot the lower corner of 0.18 Hz lets the ±1 mV offset of the linearity record decay with τ = 0.88 s during the fitted window, and an offset, slope and curvature did not absorb it. The fit read 0.08 % of THD at 0.1 mV, falling as the amplitude rose, which is the mark of a fixed residual. The fit now carries the exponential with τ = 1/(2π · f_low) from the card, and the same record reads under 0.0001 %.

**Curves that failed in an empty environment.** CI runs with no locale, and gnuplot then could not convert the degree and root signs of the plot scripts, which the plot step takes as a failure. gnuplot now runs under `LC_ALL=C.UTF-8`.

**Poles from `.pz`.** A pole-zero analysis of the amplifier returned hundreds of poles near 100 MHz and two near zero from the DC servo, none of them the output pole. The port note reads the second pole where the open loop's lag reaches 135° instead (`char/amp_poles.sp`).

## Wells, frozen noise and the output filter

Figures in this section come from `signoff sim signoff/salta.toml BENCH --corner CORNER` with the amplifier extracted, unless they say schematic.

**Pseudo-resistor wells left out of the netlist.** Each pair's n-well sat on its floating middle node, and its junction to the substrate was in no netlist, because the kit's MOS models carry only source and drain junctions. With the kit's `ddnwpsub` diode of 32 µm × 2.5 µm on each middle node, ff_hot gave f_low = 4.1 Hz, X+ − VCM of −71 mV and 806 fA into X. A well driven 0.5 V above the middle node by a plain source follower cut the well's leakage but reverse-biased the X-side junction, which then put 14 fA into X+ at ff_hot and 0.46 V across the X− pair (`leak` bench). Each well is now driven by a unity-gain buffer whose thick-oxide gate is all that touches the middle node, and sits 1 to 6 mV below it. The well junction is in the schematic, and f_low is 0.19 Hz at ff_hot with no ties on the middle nodes.

**The kit's well diode refused by the sign-off.** `signoff` takes `ddnwpsub` for an unknown subcircuit, since it is not among the kit devices it recognises. The schematic uses the kit's `isolbox` with its p-well node on its n-well instead, which shorts the box's p-well diode and leaves exactly its `ddnwpsub` junction with the same `l` and `w`.

**Well buffer tails pulled below vss at each wake.** The first tail was one long device (0.15 µm × 30 µm) switched by its gate. At every wake its channel formed and drew about 20 fC from the tail node, which fell 0.4 V below vss, forward-biased the pair's well and stopped the `wake` and `droop` benches with "timestep too small" at tt and ff_hot. The long device now stays on with its gate at vss, and a minimum switch between it and the tail turns the buffer off in power-down.

**Frozen release noise at the limit.** Injected as ±3σ of the corner's own `.noise` estimate 0.2 µs after the release, the frozen noise made the wake 76.7 µs at tt (`frozen_wake` bench, before the changes below), and an estimate put ss_cold near 96 µs before the worst mismatch release step. The charge settles with the closed-loop time constant after release, 34 µs at ss_cold. Cm1 is now 2.7 pF instead of 6.0 pF, which makes the closed loop 2.2 times faster, and Rm1 is 29 kΩ instead of 9.8 kΩ, which moves the nulling zero with it and keeps the reset-loop margin at 74 to 78°. A first try with Rm1 unchanged gave 58.5 to 66° (schematic).

**Sampled noise over the limit.** Integrated from 0.5 Hz to 100 MHz, the noise that a 10 pF sampler takes from OUT was 7.07 µVrms referred to the input at ff_hot (schematic). About two thirds of its power lies above 1 kHz, where the closed loop still passes the amplifier's white noise up to f_high. The faster loop above raised it to 8.4 µVrms at tt (schematic). An output filter now follows the amplifier: 4.1 MΩ of `rhigh` in series with OUT, shorted by a transmission gate through the reset and the settling and put in 48 clock cycles after the release. The sampled noise is 4.4 to 5.5 µVrms.

**Switching the compensation back after the settling.** Cm1 split in two, with one part disconnected at release for a fast settling and reconnected for a narrow sampling band, was worked through by hand and not built. At reconnection the disconnected plate has followed OUT's settling, so the amplifier must move the charge of that part times OUT's whole settling through its first stage, and OUT is disturbed by that settling times the part's share of Cm1, recovering with the narrow time constant. The output filter moves no charge inside the loop.

**Release step tripled by the output filter.** With the 10 pF sampler behind the filter's gate, the amplifier's own output carried only parasitic capacitance at release, and the outer reset switch's charge kicked it and the X− pair's middle node. The release step at ff_hot rose from 0.42 to 1.37 mV (schematic), with a 20 µs tail. A 2 pF capacitor on the amplifier's output inside the filter block holds it, and the step is 0.52 mV at ff_hot.

**Every wake at 62 µs with the filter on `ready`.** The filter was first put in by `ready`, with `ready` moved to 48 cycles after the release. The wake measure counts from `ready`, so every wake took 62 µs and the noiseless wake lost its 14.5 µs. The sequencer now has an output of its own for the filter, `filter_on`, and `ready` rises one cycle after the release as before.

**The first-stage mirror pole below the crossover.** n1d carries the gates of M3, M4 and M13 at L = 30 µm, and its pole is 186, 175 and 190 kHz at tt, ss_cold and ff_hot (`char/mirror_pole.sp`, schematic), against a reset-loop crossover of 637 to 1152 kHz with the new Cm1. M3 and M4 at 4.8 µm × 12 µm with M13 at 17.28 µm × 12 µm raised the pole but took the input noise from 3.54 to 5.59 µVrms at tt, through the loads' flicker noise (schematic). M13 alone at 14.4 µm × 10 µm raised the crossover and took the margin to 51.6° at ss_cold (schematic). Neither was kept, and the pole stays below the crossover.

**Sampled noise read from the first noise analysis.** The second `.noise` of the `noise` bench wrote its totals to a new plot, and `setplot noise2` read the first analysis's totals again, so the sampled noise equalled the in-band noise. The bench now reads `noise4`.

**Leak drops read at the solver's round-off.** Without the ties on the middle nodes, the `leak` bench's 2 mV step moved the pair's current by only 3e-18 A at tt, and X+ − VCM read 25.8 mV from round-off alone. The bench now takes the pair's conductance across ±10 mV, and reads 0.59 mV there. The drops stay bounds at the solver's resolution, and at ss devices, 1.08 V, 0 °C with best-case passives X− − OUT still reads 150 mV from a net current of 4e-17 A (`make crossings`).

**CMRR samples without an operating point.** With no ties on the middle nodes, 6 of the 60 mismatch samples of the `cmrr` bench stopped at the operating point. The `cmrr` bench ties the middle nodes to their X nodes again with the 1e21 H aid, and the nominal benches that judge the wells run without it.

**Model decks without the output filter.** The model's top carries the transistor-level output filter, and the model bench's wake decks and the records' burst train included only the model card, so ngspice stopped on an unknown subcircuit. Both now include the kit and the block netlists of the same corner.

**The sequencer fault taken for a crash.** Once the logic bench exited 1 on a failed check, the sign-off read the faulty run as one with no figure, and reported that the planted short hold caught nothing. The fault is now caught by `make seq`, which must fail and print the early release.

**Steps and droop without the output filter.** The `steps` and `droop` benches stopped their clock before `filter_on`, so the steps' upper corner read the amplifier's own 10 to 19 kHz instead of the 2.3 to 4.5 kHz at OUT that the `ac` bench gives with the filter in. Both benches now run the clock for 80 cycles, and the steps' upper corner agrees with the `ac` bench within 1 %.

## Power-down current of the sequencer

**The sequencer's cells left out of the power-down current.** The `powerdown` bench averaged `i(vdd)` alone, and its sequencer was the `d_cosim` model, which draws nothing. The routed sequencer on the kit's cells with its SPEF loads, clocked at 1 MHz through the power-down, drew 0.62, 0.53 and 1.34 µA from `vddd` at tt, ss_cold and ff_hot (`benches/powerdown_seq.sp` on the netlist of commit 76225ce), so the power-down current was 1.58 µA at ff_hot. Every one of its 20 flip-flops and its five clock buffers switched on every edge, and its 144 cells leaked 0.67 µA at 70 °C. Three changes were tried in turn, each measured on the routed netlist at ff_hot with the clock running (schematic of the cells, SPEF loads). A clock gate on every register but the synchroniser gave 1.26 µA, because the flow built a tree for the free-running clock as well, with three delay buffers to balance it. One counter for the hold and the settling, in place of two, gave 1.04 µA. Synthesis for area, no port buffers, and a clock tree on the gated clock alone gave 0.54 µA, with 112 cells, of which 14 are flip-flops. The `powerdown` bench now adds the routed sequencer's `vddd` current to the analog supply's, 0.78 µA at ff_hot.

**One deck too slow for CI.** The first bench ran the whole channel with the routed sequencer on transistors in one deck. Over 1000 µs it had not finished after 21 minutes at tt, and over 145 µs not after 11 minutes at ff_hot, because every clock cycle took the analog blocks through the short steps of the logic's edges, at about 12 ms for each iteration of the 1,400 transistors of the cells. The analog side and the sequencer now run in decks of their own, 400 µs with the co-simulated sequencer and 15.5 µs on the cells, and the bench takes about 2 minutes a corner.

**A routed net that the converter refused.** `scripts/seq_netlist.tcl` first asked for a SPEF capacitance on every net of the CDL, and stopped on `_unconnected_0`, an output that drives nothing and so has no wire. A net on one pin alone may now go without one, and a net on two pins or more still fails without it.

**Wakes of the routed sequencer stopped by the solver.** Run through a wake on the kit's cell netlists, the routed sequencer stopped with "timestep too small" at every corner, at some clock edge during the wake. Two flip-flops of the kit in a toggling divider behind a kit buffer did the same, while one flip-flop with its data away from the edges and a chain of inverters ran 100 µs. On that divider, gear and trapezoidal integration, a tighter or looser tolerance, steps kept to 10 or 20 ns, slower clock edges, the clock through 1 kΩ, KLU, `itl4` at 100, `rshunt`, and `cshunt` of 0.1 to 1 fF each still failed at one corner or another. The bench therefore runs the routed sequencer on transistors in power-down after its reset, where it ran at every corner, and the Icarus test `seq_gate` shows that every register is back at its reset value within four edges of `enable` falling and that the gated clock stays still until the next wake.

**A gated flip-flop flipped by a long step.** With steps of up to 1 µs, one 3 ns step straddled a clock edge in the power-down deck at tt, and `enable_last` flipped with its clock gated, which woke the channel. The deck's own check refused the run. The deck now keeps its steps to 10 ns. At a relative tolerance of 1e-4 it then stopped with "timestep too small" at sf or at ss, 1.32 V, 0 °C, depending on the reset edge and `gmin`, while the default tolerance ran at all nine corners and crossings. The two tolerances agree within 1.1 % at ff_hot and give 0.031 against 0.039 µA at ss_cold.
