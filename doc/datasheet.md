# SALTA duty-cycled ECG channel — datasheet

IHP SG13G2, 1.2 V. The amplifier is drawn and every transistor figure below simulates its extracted layout (Magic, capacitance only). The input network, bias, reference and the kit's buffers are schematics, with junction areas and estimated wire loads. Figures marked "model" come from the channel's Verilog-A model, fitted at the same corner.

Figures name the run that made them. "sim BENCH" means `signoff sim signoff/salta.toml BENCH --corner CORNER`, as `signoff run` made it in the `.ci/run` of commit d64c6da (2026-12-25), which ended SIGNOFF PASS, or for the steps, the follower's steps and the fast-clock release at tt and ff_hot as `signoff sim` made it on commit 27811de. `make test` reruns all of them. "char DECK" means `tclsh scripts/char.tcl char/DECK.sp CORNER`, run on commit 1f63d13. "records" means `make records` on commit 96eaa98, whose results are in `doc/records.md`.

## Description

One capacitively coupled ECG channel with 40 dB of gain, built to be switched on for short sample bursts:

- a Harrison-style input network per lead: 20 kΩ `rppd` series resistor, 20 pF input capacitor (four `cap_cmim`), 200 fF feedback capacitor and a thick-oxide pseudo-resistor of two elements back to back, with T-type reset switches and dummies;
- a three-stage DMCNR-DFC amplifier (weakly inverted thick-oxide input pair, push-pull second and output stages with feedforward, two nulling-resistor Miller networks);
- a self-biased constant-gm bias with start-up and power-down;
- a gated `rhigh` reference divider for VCM (0.2 · VDD), with a 0.1 µA keep-alive divider that holds VCM in power-down;
- a synthesisable SystemVerilog wake sequencer: enable, reset hold for a pin-set number of clock cycles, release, `ready`.

## Pins (`salta_channel`)

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | analog in | electrode inputs, AC-coupled inside |
| `out` | analog out | single-ended output around VCM, drives a 10 pF sampling load |
| `ready` | digital out | high once the reset has been released |
| `clk` | digital in | sequencer clock, 1 MHz ± 10 %; may stop after `ready` |
| `rst_n` | digital in | asynchronous sequencer reset, active low |
| `enable` | digital in | high to wake the channel, low to power it down |
| `hold6`..`hold0` | digital in | reset hold in clock cycles, 11 to 127; values below 11 are raised to 11 |
| `vdd`, `vddd`, `vss` | supply | analog supply, sequencer and buffer supply, ground |

## Operating conditions

VDD 1.08 V to 1.32 V, 0 °C to 70 °C, clock 0.9 MHz to 1.1 MHz. The corners simulated are tt (1.2 V, 27 °C), ss_cold (ss devices, worst-case passives, 1.08 V, 0 °C) and ff_hot (ff devices, best-case passives, 1.32 V, 70 °C). The crossings of these ranges are recorded in `doc/crossings.md`. The electrode model in every bench is 51 kΩ ∥ 47 nF per lead.

The reset follower needs about 11 µs after `enable` at ss_cold. The sequencer therefore holds the reset for at least 11 cycles. At 1 MHz the release comes 12.5 µs after `enable` (12.0 µs when `enable` arrives just ahead of a clock edge). At 1.1 MHz with `enable` just ahead of an edge it comes 10.9 µs after `enable`, and the `wake_fast` bench covers that case with mismatch. A slower clock lengthens the wake by the hold's extra time.

## Electrical characteristics

| Parameter | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Gain at 40 Hz, dB | 40.00 | 40.00 | 39.99 | 39.5 to 40.5 at tt, 39 to 41 | sim channel |
| Low −3 dB corner, Hz | 0.0035 | 0.00054 | 0.18 | ≤ 0.5 | sim ac |
| High −3 dB corner, Hz | 6407 | 4713 | 8548 | ≥ 250 | sim ac |
| Input noise 0.5 Hz to 1 kHz, µVrms | 3.54 | 3.60 | 4.09 | ≤ 7 (stretch 4 at tt) | sim noise |
| CMRR at 50 Hz, one electrode doubled, worst of 20 mismatch samples, dB | 78.9 | 77.8 | 77.9 | ≥ 50 | sim cmrr |
| CMRR at 50 Hz from 100 mVpp of common mode after a wake, no mismatch, dB | 81.4 | 80.3 | 79.9 | ≥ 50 | sim cmrr_tran |
| PSRR at 50 Hz on `vdd`, input-referred, dB | 71.0 | 68.7 | 72.2 | ≥ 60 | sim psrr, sim psrr_tran |
| Analog supply power, µW | 65.7 | | | ≤ 110 at tt | sim power |
| Power-down supply current, µA | 0.089 | 0.057 | 0.232 | ≤ 1 | sim powerdown |
| Wake time, enable to OUT within 1 mV, hold 11 or less, µs | 13.50 | 13.50 | 13.50 | ≤ 100 (stretch 50) | sim wake |
| Wake time at 1.1 MHz, earliest release, µs | 11.84 | 11.84 | 11.84 | ≤ 100 | sim wake_fast |
| Wake time, hold 127, µs | 129.5 | 129.5 | 129.5 | | sim wake_long |
| Reset-loop phase margin, 10 pF load, degrees | 74.0 | 72.4 | 74.0 | ≥ 50 | sim loop |
| Gain of a +8 mV and of a −1.8 mV step after a wake, worse of the two, dB | 39.98 | 39.98 | 39.97 | 39 to 41 | sim steps |
| Upper corner from the steps' rise, ln 9 / (2π t_rise), worse of the two, Hz | 6396 | 4706 | 8521 | ≥ 250 | sim steps |
| Overshoot of the amplifier alone as a follower on 10 pF, 100 mV up and down, worse, % | 3.0 | 2.4 | 3.7 | ≤ 20 | `amp_step` of `signoff/salta_amp.toml` |
| Bias start-up, worse of enable edge and supply ramp, µs | 9.72 | 9.74 | 9.69 | ≤ 20 | sim startup |

The bias starts in 0.22 µs from an enable edge at tt (0.23 µs at ss_cold, 0.19 µs at ff_hot). The 9.7 µs figure is the start with the supply, which ramps in 10 µs.

## Schematic against extracted

Each figure below was run twice on the design of commit ef17c32, when the minimum hold was still 10 cycles, so its wake and release rows show a release 1 µs earlier than now: once with every block as its schematic (`signoff sim signoff/salta.toml BENCH --schematic --samples 0`) and once with the amplifier's extracted layout (the `.ci/run` of that commit, and `--samples 0` for the CMRR, release and droop figures without mismatch). Only the amplifier is drawn, so only its parasitics differ.

| Figure | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|---|---|
| Gain at 40 Hz, dB | 40.00 | 40.00 | 40.00 | 40.00 | 39.99 | 39.99 |
| Low −3 dB corner, Hz | 0.0035 | 0.0035 | 0.00054 | 0.00054 | 0.18 | 0.18 |
| High −3 dB corner, Hz | 6406 | 6407 | 4713 | 4713 | 8543 | 8548 |
| Input noise, µVrms | 3.55 | 3.54 | 3.60 | 3.60 | 4.11 | 4.09 |
| PSRR at 50 Hz, dB | 70.9 | 71.0 | 68.9 | 68.7 | 71.9 | 72.2 |
| Reset-loop phase margin, degrees | 73.4 | 74.0 | 71.7 | 72.4 | 73.5 | 74.0 |
| Power-down current, µA | 0.088 | 0.089 | 0.057 | 0.057 | 0.220 | 0.232 |
| Bias start-up, µs | 9.72 | 9.72 | 9.74 | 9.74 | 9.69 | 9.69 |
| Wake time, µs | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 | 12.5 |
| X− − OUT, mV | 1.81 | 6.06 | 2.41 | 0.39 | 0.09 | 0.27 |
| OUT after a repeated reset, mV | 0.001 | 0.004 | 0.262 | 0.268 | 0.006 | 0.005 |
| CMRR at 50 Hz, no mismatch, dB | 96.0 | 81.4 | 91.5 | 80.4 | 89.4 | 79.9 |
| Release step, no mismatch, mV | 0.09 | 0.09 | 0.19 | 0.10 | 0.42 | 0.43 |
| Step kept after 100 ms, worse sign, no mismatch, % | 99.7 | 99.8 | 99.8 | 99.8 | 93.0 | 93.2 |
| Analog power, µW | 62.2 | 65.7 |  |  |  |  |

The extracted amplifier loses about 10 dB of CMRR without mismatch, which points to unequal wiring capacitance between the two halves of its input stage (not traced yet), and it draws 3.5 µW more at tt. Every other figure moves by less than its margin. The X− drop lies at the solver's resolution in both columns.

## Wake and release

The sequencer enables the bias and the reference, holds the amplifier in reset as a unity-gain follower for `hold` clock cycles (at least 11), then releases it and raises `ready` one cycle later. With `hold` at 11 or less and a 1 MHz clock, `ready` rises 13.5 µs after `enable` at every corner, and OUT is then already within 1 mV of its final value. Releasing the reset leaves a deterministic step at OUT, which settles with the closed-loop time constant τcl = 1/(2π·f_high): 24.8 µs at tt, 33.8 µs at ss_cold and 18.6 µs at ff_hot.

| | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Deterministic release step at OUT, no mismatch, mV | 0.10 | 0.32 | 0.43 | | sim wake_short (the same hold of 11) |
| Deterministic release step, worst of 20 mismatch samples, mV | 1.03 | 1.09 | 1.08 | ≤ 2 | sim wake |
| Release step at 1.1 MHz, earliest release, worst of 10 mismatch samples, mV | 0.91 | 0.90 | 0.71 | ≤ 2 | sim wake_fast |
| ±1 mV step kept 100 ms later, worst sign and of 10 mismatch samples, % | 99.7 | 99.8 | 92.6 | ≥ 73 | sim droop |

Every other value that the pins accept was run on transistors at its extremes: hold = 0 and 127 on the pins (sim wake_short, sim wake_long), 1.1 MHz with the earliest release (sim wake_fast), and a power-down after a long one with one electrode doubled (sim wake_unequal). Every hold from 0 to 127, a one-cycle `enable`, power-downs of 1 and 3 cycles and `rst_n` pulses were run on the model (sim seq_tb). A slower clock only lengthens the hold.

The step depends on where in the follower's last ringing the release falls. At ss_cold without mismatch it was 0.94 mV for a release 10.0 µs after `enable` (a minimum hold of 10 at 1.1 MHz), 0.09 mV at 10.9 µs, 0.10 mV at 11.0 and 11.5 µs and 0.31 to 0.32 mV at 11.8 and 12.5 µs. Every case is well inside the 2 mV limit once the release comes 10.9 µs or more after `enable`.

The release also freezes a random charge: kT/C of both floating nodes and the amplifier's noise. ngspice has no periodic noise analysis, so this is an estimate from `.noise` of the reset configuration (char reset_noise, schematic amplifier), which integrates the noise of the charge on each X island over the whole band:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Frozen release step at OUT, mV rms (estimate) | 4.56 | 4.15 | 5.25 |
| 3σ wake estimate, ready + τcl · ln((3σ + deterministic step) / 1 mV), µs | 78.6 | 99.6 | 65.3 |

The 3σ estimate stays under 100 µs only with the shortest hold, and at ss_cold only just. Use `hold` at 11 or less. It is an estimate from `.noise`, not a transient, and no row holds it.

## Input range

The channel stores the input level at release, so its input range is relative to that level, not to the ECG baseline. OUT rests at VCM = 0.2 · VDD, and the amplifier keeps its closed-loop gain to within 10 % from 5 mV to 1.19 V at its output (the model bench's gain-of-11 sweep on the extracted amplifier, `model/fit_amp.sp`). That gives an input range of −2.1 to −2.6 mV below and +8.6 to +10.5 mV above the level at release over the corners (records, Linearity). Within 1 mV of the edges the model's THD of a 10 Hz sine stays under 0.04 % (records). The model does not carry the transistors' gradual loss of gain near the limits, so that figure is a lower bound there.

A wake released on the 2 mV peak of an R wave sends OUT about 200 mV down when the ECG returns to its baseline (sim release_peak), which is about as far as OUT goes. On its own the channel recovers from a clipped output only with the pseudo-resistor's time constant R · Cf, which is seconds at tt and longer at ss_cold. When OUT reaches its lower limit, repeat the reset: take `enable` low and high again. This brings OUT back within 0.09 mV of the first wake's level (sim release_peak).

A ±1 mV differential step after a wake keeps at least the share in the table above 100 ms later, equal for both signs, because each pseudo-resistor is two elements back to back in one n-well on their middle node.

## Electrode steps

A step on an electrode charges the electrode's own capacitance through Cin. A 300 mV step with the 51 kΩ ∥ 47 nF model leaves 20 pF / 47 nF · 300 mV = 128 µV there, which relaxes with 51 kΩ · 47 nF = 2.4 ms, awake or asleep. A step just before a wake therefore delays the wake to about 0.73 ms at tt, and no setting of the channel shortens that. A step 10 ms before the wake leaves the wake at 13.5 µs (sim wake_estep).

## Power-down

With `enable` low the bias and amplifier gates are clamped off, the gated divider is open at both ends, the keep-alive divider holds VCM, X+ and X− are held at VCM, and OUT is pulled to VSS. The electrodes see no step at a wake, however unequal they are, except at the first wake after power-up (sim wake_unequal: 13.5 µs with one electrode doubled). The power-down current is the worse of a cold start and the state after a full wake and return.

## Thick-oxide devices at X

Every device whose gate or diffusion touches X+ or X− is `sg13_hv`: the input pair, the X-side reset devices and their dummies, and the pseudo-resistors. A thin-oxide `sg13_lv_pmos` of 10 µm × 1 µm at |VGS| = 0.4 V draws 4.9 pA of gate current at tt, 26 pA at ff_hot and 0.87 pA at ss_cold (char hv_pair), which would collapse the pseudo-resistor, add shot noise through Cin and make OUT drift after release. The `sg13_hv_pmos` draws none in the kit's models. The wide thick-oxide pair (W/L 429) needs 0.61 V of |VGS| at ss_cold (char hv_pair), which sets the reference ratio at 0.20.

## Layout

The amplifier is 134 µm × 344 µm, with a two-dimensional common-centroid input pair with dummies, interdigitated mirrors and the two Miller networks (`layout/salta_amp.tcl`, `make layout-png`):

![Amplifier layout](salta_amp_layout.png)

## Sequencer

`salta_seq` is synthesisable SystemVerilog (`rtl/salta_seq.sv`). In the channel it runs inside ngspice through `d_cosim` and Verilator, and its outputs reach the analog blocks through `sg13g2_buf_1` cells on `vddd`.

| Signal | After `rst_n` | Behaviour |
|---|---|---|
| `bias_en` | 0 | rises two cycles after `enable` (two-flop synchroniser), falls one cycle after the synchronised `enable` falls |
| `amp_reset` | 1 | falls after max(`hold`, 11) cycles of `bias_en` high, rises at the edge where the synchronised `enable` falls |
| `ready` | 0 | rises one cycle after `amp_reset` falls, falls with `amp_reset` |

A falling `enable` aborts any count. `amp_reset` is never low while `bias_en` is low, and `ready` is never high while `amp_reset` is high. `rst_n` is asynchronous and sets every register at once. Release it with the clock stopped or at least 10 ns away from a rising edge, because the sequencer has no reset synchroniser. You may stop the clock after `ready` rises, but keep it running until `bias_en` has fallen after `enable` goes low.

| Check | Result | Run |
|---|---|---|
| Self-checking bench around the channel model: every hold from 0 to 127, `enable` dropped in the hold and for one cycle, power-downs of 3 and 1 cycles between bursts, `rst_n` pulsed in a hold and after `ready`, each output checked at every clock edge and OUT within 1 mV of its level from 5 µs after each `ready` | 0 failures in 38,943 output checks at 12,981 edges, 135 wakes settled (worst 37 µV) | sim seq_tb |
| Reset test in Icarus: 200 rounds of X, Z, 0 and 1 on every input while `rst_n` is low, then 200 cycles | 0 unknown outputs | sim seq_reset |
| OpenROAD flow (ORFS, `sg13g2_stdcell`), slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners, each with a 5 % derate | 106 cells with 12 flip-flops, 1,462 µm² of cells on a 141 µm × 145 µm die; worst setup slack 9.08 ns, worst hold slack 0.114 ns, 0 routing violations | sim seq_flow |

The setup figure is the 10 ns bound that `flow/salta_seq.sdc` puts on the asynchronous `rst_n` and `enable`. The clocked paths have about 798 ns to spare at 1 MHz.

## Channel model

`model/salta_channel.va` is a continuous-time Verilog-A model for OpenVAF with the pins `inp inn out en rst vdd vss`, where `en` and `rst` are the sequencer's `bias_en` and `amp_reset` at logic levels. `model/salta_channel_model.spice` puts it behind the same sequencer and pins as `salta_channel`. The model contains the input network (Rs, Cin, Cf, the pseudo-resistor, the reset switches of both sides with the transistors' gate logic, and the capacitance of X), a two-pole amplifier whose first stage saturates like a differential pair, an output limited to its range, white and flicker noise referred to the input, the bias start-up, the reference and the release charge. Reset and power-down act through smooth functions of `en` and `rst`.

The `model` bench fits the model at each corner from block runs of the transistors and then runs its wake against the transistors' wake with the same sequencer:

| Parameter | Taken from |
|---|---|
| `cin` (with `cf` at its drawn 200 fF) | midband gain of the channel (`model/fit_front.sp`) |
| `f_low` | lower −3 dB corner of the channel |
| `c_x` | upper −3 dB corner, against the amplifier's GBW |
| `a0`, `p1`, `p2` | two-pole fit of the extracted amplifier's open loop on 10 pF (`model/fit_amp.sp`) |
| `out_low`, `out_high` | range of a gain-of-11 sweep of the amplifier |
| `v_pair` | the follower's slew on a 150 mV step against GBW (`model/fit_start.sp`) |
| `tau_bias`, `tau_ref` | amplifier current after an enable step, and the reference from a cold start |
| `noise_white`, `noise_flicker` | fit of the channel's input-referred `.noise` density from 0.5 Hz to 1 kHz |
| `release_step` | OUT's step at a release 11 µs after `en` (`model/fit_wake.sp`) |
| `idd_on`, `idd_off` | supply current of the same run, awake and in power-down |

`rs`, `r_switch`, `r_out`, `r_pulldown`, `tau_keep`, `v_corner` and `v_edge` are fixed values, not fits. The defaults in the file are the tt fit.

| Figure | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors | ff_hot, model | ff_hot, transistors |
|---|---|---|---|---|---|---|
| Wake time, µs | 13.50 | 13.50 | 13.50 | 13.50 | 13.50 | 13.50 |
| Wake error, % (limit 20) | 0.001 | | 0.001 | | 0.001 | |
| Follower settling, enable to OUT's last entry into ±1 mV, `ready` left out, µs | 4.82 | 5.62 | 5.69 | 7.23 | 4.14 | 12.51 |
| Release step, mV | 0.094 | 0.100 | 0.335 | 0.323 | 0.470 | 0.428 |
| Gain, one lead driven, dB | 39.99 | 40.00 | 40.00 | 40.00 | 39.99 | 39.99 |
| Lower −3 dB corner, Hz | 0.00353 | 0.00353 | 0.00054 | 0.00054 | 0.181 | 0.180 |
| Upper −3 dB corner, Hz | 6317 | 6412 | 4663 | 4716 | 8386 | 8549 |
| Input noise, 0.5 Hz to 1 kHz, µVrms | 3.50 | 3.54 | 3.56 | 3.60 | 3.66 | 4.08 |

All of these come from sim model on commit 96eaa98 (`make records` runs it into `build/records/fit`). Both wakes end when `ready` rises, so they agree to the sequencer's edge. The follower settling compares the dynamics inside the reset. It agrees within 22 % at tt and ss_cold. At ff_hot the transistors' OUT leaves the 1 mV band for less than 1 µs at the release, a kick of switch charge before the two sides cancel, which the model's single release charge does not carry. The model's noise fit is 10 % low at ff_hot, where the pseudo-resistor's noise near the 0.18 Hz corner bends the density away from white plus flicker.

The `model_gain` row holds the model's gain at every corner, and the planted fault `tests/faults/cin_instance_short.patch` (one Cin+ instance shorted) moves it out of range.

## Long records

`make records` fits the model at every corner and runs what is too long for CI on it. `doc/records.md` holds every result. In short, with the model only:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input range about the level at release, mV | −2.35 to +9.52 | −2.09 to +8.57 | −2.55 to +10.49 |
| Highest THD of a 10 Hz sine on a ±1 mV offset, amplitudes up to 1 mV and 3 mV, % | 0.0041 | 0.033 | 0.010 |
| THD with the sine's peak at the edge of the range, worse offset, % | 0.051 | 0.12 | 6.5 |
| Input-referred noise of a 100 s record, 0.5 Hz to 1 kHz, µVrms | 3.37 | 3.43 | 3.54 |
| Slowest of 250 wakes, one every 4 ms, µs | 13.53 | 13.53 | 13.53 |
| Average power at 1.2 ms awake in 4 ms, µW | 19.8 | 12.8 | 31.6 |

## Curves

`make plots` runs the benches behind these curves at tt, ss_cold and ff_hot (`signoff sim signoff/salta.toml ac noise wake loop --samples 0`, into `build/plots/runs`) and draws them with gnuplot. `make channel` draws the first one at tt. All of them were made on commit 1f63d13 and are transistor simulations with the extracted amplifier.

OUT during a wake and a 40 Hz, 1 mVpp differential test signal at tt (sim channel):

![OUT at tt](channel_out.png)

Passband for a 1 V differential input at the electrodes (sim ac):

![Passband](passband.png)

Input-referred noise density with noiseless electrode resistors (sim noise):

![Input-referred noise density](noise_density.png)

First wake after power-up (sim wake). The lower lanes show `enable`, `amp_reset` and `ready`, and dotted lines mark each corner's release and `ready`.

![First wake](wake.png)

Loop gain of the reset loop, from a Tian probe at the amplifier output (sim loop). Arrows mark the phase margin at each corner's crossover, as `scripts/loop.tcl` reports it.

![Reset loop gain](loop_gain.png)

## Open items

`signoff/pending` is empty: every row of the specification is built and met. Two findings stay open without a row. The extracted amplifier loses about 10 dB of CMRR without mismatch against its schematic, which has not been traced. The bottom plates of Cin and Cf face X in the schematic, and they are to be turned when the input network is drawn.
