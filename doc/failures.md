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

**Frozen release noise over the wake limit at ss_cold.** `char/reset_noise.sp` estimates the charge that the opening switches freeze, from `.noise` of the reset configuration: 4.10 mV rms at OUT at ss_cold, 12.3 mV at 3σ. With the closed-loop time constant after release (34 µs at ss_cold, from the `ac` bench's f_high) the 3σ wake was 26.5 + 34 · ln 12.6 = 113 µs with the plan's hold of 24 cycles. Smaller X-side switches (0.6 µm / 3 µm) cut the noise to 3.4 mV rms, but the inner switch sits inside the reset follower loop, and its 190 kΩ made the loop ring: the release step grew to 20 mV at tt and 0.8 V at ss_cold (`wake` bench). The switches stay at 6 µm / 0.6 µm. The gated divider already settles with τ = 0.78 µs at ss_cold, so the benches now set hold = 10 instead of 24, and the wake takes 12.5 µs at tt and ss_cold. The 3σ estimate is then 12.5 + 34.0 · ln(12.3 + 0.3) = 98.8 µs at ss_cold.

**One-sided pseudo-resistor.** The single element per side conducted forward whenever OUT was below X−. At ff_hot it fell from 2.6 TΩ at 0 V to 0.1 TΩ at −100 mV, and after a wake a −1 mV differential step kept only 49 to 68 % of its size 100 ms later, against 93 % for +1 mV. Each pseudo-resistor is now two elements back to back, with their gates and drains on a middle node, so that either sign leaves one element at VGS = 0.

**Droop still one-sided with the pair's well on OUT.** With the X− pair's n-well on OUT, a −1 mV step after a wake at ff_hot kept 74.3 to 75.5 % over 5 mismatch samples, against 92 to 93 % for +1 mV (`droop` bench). When OUT falls below the middle node, the well sits below the source of the element at VGS = 0, and the forward body bias lowers its threshold. Both elements of each pair now share an n-well on the middle node, so that element always has VBS = 0, and both signs keep 92.6 to 94.0 % at ff_hot over 10 mismatch samples. The well's own junction to the substrate is not in the kit's MOS model. It loads the middle node, not X, and its leakage reaches X only through the element at VGS = 0.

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

## Layout

**Resistors missing from the extracted amplifier.** Magic writes `rppd` without the EXTBlock layer (111/0), so LVS found no Rm1 and Rm2. `layout/extblock.py` adds the marker over each resistor cell after Magic writes the GDS.

**Minimum-area and latch-up errors in the first amplifier layout.** The kit's DRC deck found small metal pads under the minimum area, some drawn by the kit's own generators, a latch-up distance error in the input pair's n-well, a thick-oxide width error from thick-oxide ties and spacing errors beside wide dummies. Each was mended in `layout/salta_amp.tcl`, and the deck now finds no error.

## Channel model

**No operating point on the model's X nodes.** The pseudo-resistor conductance, 2π · f_low · Cf = 4.4 fS at tt, lies far below ngspice's current tolerance, so Newton stopped on any voltage at X+ and X−, and the amplifier stages saturated at thousands of volts. The model now writes each X node's charge balance node by node, divided by Cf, so the same element appears as 0.022 per second and the operating point is found without ties.

**Newton stuck in the output clamp.** With the output limited by a tanh, a first step that drove the second stage to 10⁴ V left a slope of zero there and gmin and source stepping both failed. The clamp is now two softplus corners with a slope of 10⁻⁶ beyond the limits, which keeps every step finite.

**A 3 mV drift after the model's first wake.** The model first switched X− to VCM only when `amp_reset` was high. At power-up the sequencer's outputs start low until its own reset, so X− sat at OUT (0 V) and then jumped to VCM through Cin, which left 0.1 mV on the electrode's 47 nF and came back ×100 after release. The transistors' gate logic closes the X-side switches whenever `en` is low or `rst` is high (`gate_x` in `salta_input`), and the model now does the same. Its output drive also follows the bias level, so OUT is not held at 0 V while the bias starts, and X− shares charge with the load as in the transistors.

**Output range read with the reference loaded.** The first gain-of-11 sweep returned its divider to VCM, and the 10 kΩ leg loaded the reference, so the gain read 12.6. The divider now returns to a source of its own in `model/fit_amp.sp`.

**Release kick not carried.** At ff_hot the transistors' OUT leaves the ±1 mV band for less than 1 µs at release, a kick from the switch charge before the two sides cancel. The model's release is a single charge step, so its follower settling reads 4.1 µs against 11.5 µs for the transistors at ff_hot (`settle_us` of the model bench). The wake time, which `ready` sets, agrees within 0.01 %.

**A planted Cin fault on the wrong side.** The first planted circuit fault shorted one of the four Cin+ instances. It moved the model's gain by only 0.05 dB, because X+ is a capacitive divider of Cin+ against Cf+ and the gain is set by Cin− over Cf−, so `signoff run` reported the fault as not caught. The fault now shorts one Cin− instance, which takes the gain to about 37.6 dB.

## Benches and records

**False THD from a decaying offset.** At ff_hot the lower corner of 0.18 Hz lets the ±1 mV offset of the linearity record decay with τ = 0.88 s during the fitted window, and an offset, slope and curvature did not absorb it. The fit read 0.08 % of THD at 0.1 mV, falling as the amplitude rose, which is the mark of a fixed residual. The fit now carries the exponential with τ = 1/(2π · f_low) from the card, and the same record reads under 0.0001 %.

**Curves that failed in an empty environment.** CI runs with no locale, and gnuplot then could not convert the degree and root signs of the plot scripts, which the plot step takes as a failure. gnuplot now runs under `LC_ALL=C.UTF-8`.

**Poles from `.pz`.** A pole-zero analysis of the amplifier returned hundreds of poles near 100 MHz and two near zero from the DC servo, none of them the output pole. The port note reads the second pole where the open loop's lag reaches 135° instead (`char/amp_poles.sp`).
