# SALTA duty-cycled ECG channel — datasheet

IHP SG13G2, 1.2 V. The amplifier is drawn and every transistor figure below simulates its extracted layout (Magic, capacitance only). The input network, bias, reference and the kit's buffers are schematics, with junction areas and estimated wire loads. In the power-down bench the sequencer is its routed netlist on the kit's cell netlists, with the SPEF capacitance of each net. Figures marked "model" come from the channel's Verilog-A model, fitted at the same corner.

Figures name the run that made them. "sim BENCH" means `signoff sim signoff/salta.toml BENCH --corner CORNER`, as `signoff run` made it in the `.ci/run` of commit 99f7209 (2026-12-25) on a clean clone, which ended SIGNOFF PASS on both configurations. `make test` reruns all of them. "sim powerdown (2026-12-26)" means the same command on the circuits described here, run on 2026-12-26 at each corner, and "`make seq-netlist` (2026-12-26)" the flow run of the same day. "char DECK" means `tclsh scripts/char.tcl char/DECK.sp CORNER`, run on the circuits of commit 99f7209 with the amplifier as its schematic. "records" means `make records` on commit 16d1455, whose results are in *Long records on the channel model*.

## Description

One capacitively coupled ECG channel with 40 dB of gain, built to be switched on for short sample bursts:

- a Harrison-style input network per lead: 20 kΩ `rppd` series resistor, 20 pF input capacitor (four `cap_cmim`), 200 fF feedback capacitor and a thick-oxide pseudo-resistor of two elements back to back, whose n-well a buffer holds at their middle node, with T-type reset switches and dummies;
- a three-stage DMCNR-DFC amplifier (weakly inverted thick-oxide input pair, push-pull second and output stages with feedforward, two nulling-resistor Miller networks);
- a self-biased constant-gm bias with start-up and power-down;
- a gated `rhigh` reference divider for VCM (0.2 · VDD), with a 0.1 µA keep-alive divider that holds VCM in power-down;
- an output filter: 4.1 MΩ of `rhigh` in series with OUT, shorted by a transmission gate through the reset and the settling, with 2 pF on the amplifier's output;
- a synthesisable SystemVerilog wake sequencer: enable, reset hold for a pin-set number of clock cycles, release, `ready`, and the output filter 48 cycles after the release.

## Pins (`salta_channel`)

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | analog in | electrode inputs, AC-coupled inside |
| `out` | analog out | single-ended output around VCM for a 10 pF sampling load, through 4.1 MΩ from 48 clock cycles after the release |
| `ready` | digital out | high once the reset has been released |
| `clk` | digital in | sequencer clock, 1 MHz ± 10 %; must run from `enable` rising until the 47th rising edge after `ready` rises, and from `enable` falling until the fourth rising edge after it |
| `rst_n` | digital in | asynchronous sequencer reset, active low |
| `enable` | digital in | high to wake the channel, low to power it down |
| `hold6`..`hold0` | digital in | reset hold in clock cycles, 11 to 127; values below 11 are raised to 11 |
| `vdd`, `vddd`, `vss` | supply | analog supply, sequencer and buffer supply, ground |

## Operating conditions

VDD 1.08 V to 1.32 V, 0 °C to 70 °C, clock 0.9 MHz to 1.1 MHz. Run `vddd` at the voltage of `vdd`, because its four `sg13g2_buf_1` drive gates in the `vdd` domain, and every bench runs the two equal. The corners simulated are tt (1.2 V, 27 °C), ss_cold (ss devices, worst-case passives, 1.08 V, 0 °C) and ff_hot (ff devices, best-case passives, 1.32 V, 70 °C). The crossings of these ranges are recorded in *SALTA at the crossings of its ranges*. The electrode model in every bench is 51 kΩ ∥ 47 nF per lead.

The reset follower needs about 11 µs after `enable` at ss_cold. The sequencer therefore holds the reset for at least 11 cycles of `bias_en`, which rises two cycles after `enable` is first sampled. At 1 MHz the release comes 13.5 µs after `enable`. At 1.1 MHz with `enable` just ahead of an edge it comes 11.8 µs after `enable`, and the `wake_fast` bench covers that case with mismatch. A slower clock lengthens the wake by the hold's extra time.

## Electrical characteristics

| Parameter | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Gain at 40 Hz, dB | 40.00 | 40.00 | 40.00 | 39.5 to 40.5 at tt, 39 to 41 | sim channel |
| Low −3 dB corner, Hz | 0.0035 | 0.00054 | 0.19 | ≤ 0.5 | sim ac |
| High −3 dB corner at OUT, output filter in, Hz | 3039 | 2283 | 4435 | ≥ 250 | sim ac |
| High −3 dB corner at the amplifier's output, Hz | 14105 | 10367 | 18790 | | sim model |
| Input noise 0.5 Hz to 1 kHz, µVrms | 3.54 | 3.60 | 4.10 | ≤ 7 (stretch 4 at tt) | sim noise |
| Noise that a sampler takes from OUT, 0.5 Hz to 100 MHz, input-referred, µVrms | 4.60 | 4.39 | 5.45 | ≤ 7 | sim noise |
| CMRR at 50 Hz, one electrode doubled, worst of 20 mismatch samples, dB | 80.0 | 78.3 | 78.5 | ≥ 50 | sim cmrr |
| CMRR at 50 Hz from 100 mVpp of common mode after a wake, no mismatch, dB | 82.0 | 80.8 | 80.6 | ≥ 50 | sim cmrr_tran |
| PSRR at 50 Hz on `vdd`, input-referred, dB | 71.0 | 68.7 | 72.2 | ≥ 60 | sim psrr, sim psrr_tran |
| Analog supply power, µW | 66.1 | | | ≤ 110 at tt | sim power |
| Power-down supply current, `vdd` and `vddd`, clock running at 1 MHz, µA | 0.152 | 0.089 | 0.782 | ≤ 1 | sim powerdown (2026-12-26) |
| of which the routed sequencer and its output buffers on `vddd`, µA | 0.062 | 0.031 | 0.545 | | sim powerdown (2026-12-26) |
| Wake time, enable to OUT within 1 mV, hold 11 or less, no noise, µs | 14.50 | 14.50 | 14.50 | ≤ 100 (stretch 50) | sim wake |
| Wake time with ±3σ of the frozen release noise, worst of 20 mismatch samples, µs | 48.6 | 59.4 | 39.6 | ≤ 100 (stretch 50) | sim frozen_wake |
| Wake time at 1.1 MHz, earliest release, µs | 12.75 | 12.75 | 12.75 | ≤ 100 | sim wake_fast |
| Wake time, hold 127, µs | 130.5 | 130.5 | 130.5 | | sim wake_long |
| Reset-loop phase margin, 10 pF load, degrees | 77.4 | 74.0 | 78.2 | ≥ 50 | sim loop |
| Gain of a +8 mV and of a −1.8 mV step after a wake, worse of the two, dB | 39.99 | 39.99 | 39.97 | 39 to 41 | sim steps |
| Upper corner from the steps' rise, ln 9 / (2π t_rise), output filter in, worse of the two, Hz | 3064 | 2302 | 4466 | ≥ 250 | sim steps, `.ci/run` of 536ca33 |
| Overshoot of the amplifier alone as a follower on 10 pF, 100 mV up and down, worse, % | 4.6 | 4.4 | 5.1 | ≤ 20 | `amp_step` of `signoff/salta_amp.toml` |
| Bias start-up, worse of enable edge and supply ramp, µs | 9.72 | 9.74 | 9.69 | ≤ 20 | sim startup |

With the output filter in, OUT follows the amplifier through 4.1 MΩ onto the 10 pF sampler, a pole at 3.9 kHz at tt, and the steps' upper corner agrees with the `ac` bench's within 1 %.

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

The extracted amplifier loses about 10 dB of CMRR without mismatch, which points to unequal wiring capacitance between the two halves of its input stage (not traced yet), and it draws 3.5 µW more at tt. Every other figure moves by less than its margin. The X− drop lies at the solver's resolution in both columns. This comparison was not run again after the well buffers, the output filter and the smaller Cm1, so it describes the amplifier of commit ef17c32.

## Wake and release

The sequencer enables the bias and the reference, holds the amplifier in reset as a unity-gain follower for `hold` clock cycles (at least 11), then releases it, raises `ready` one cycle later, and puts the output filter in 48 cycles after the release. With `hold` at 11 or less and a 1 MHz clock, the release comes 13.5 µs after `enable` and `ready` rises at 14.5 µs at every corner. Without noise, OUT is then already within 1 mV of its final value.

The release also freezes a random charge on each X island: kT/C of both islands and the amplifier's own noise between about 0.1 and 1 MHz. Once the loop is closed at a gain of 100, that charge settles with the closed-loop time constant, which is set by the amplifier's bandwidth (f_high at the amplifier's output of 10.4 to 18.8 kHz), and the output filter stays out until the settling is done. ngspice has no periodic noise analysis and its devices are silent in a transient, so the `frozen_wake` bench estimates the frozen charge from `.noise` of the reset configuration (`benches/frozen_noise.sp`, integrated over the whole band), injects ±3σ of it into X+ and X− 0.2 µs after the release and times the wake. The same bench gives the wake at the median of the frozen noise (±0.674σ). The wake is stated three ways:

| | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Wake time, no noise, µs | 14.50 | 14.50 | 14.50 | ≤ 100 (stretch 50) | sim wake |
| Frozen release noise at OUT, 3σ, mV (estimate from `.noise`) | 16.5 | 15.2 | 18.8 | | sim frozen_wake |
| Wake time at the median frozen noise, worse sign, no mismatch, µs | 28.3 | 32.4 | 27.1 | | sim frozen_wake |
| Wake time at ±3σ of the frozen noise, worse sign, no mismatch, µs | 44.8 | 53.8 | 37.1 | | sim frozen_wake |
| Wake time at ±3σ, worst of 20 mismatch samples, µs | 48.6 | 59.4 | 39.6 | ≤ 100 (stretch 50) | sim frozen_wake |

The ±3σ wake misses the 50 µs stretch goal at ss_cold. The injected charge is sized with the drawn Cf of 198 fF, as the estimate is, so OUT moves by 13.6 mV at ss_cold and 20.3 mV at ff_hot, where the corners' Cf differs.

The deterministic release step and its spread under mismatch:

| | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Deterministic release step at OUT, no mismatch, mV | 0.07 | 0.37 | 0.52 | | sim wake_short (the same hold of 11) |
| Deterministic release step, worst of 20 mismatch samples, mV | 1.00 | 1.08 | 1.21 | ≤ 2 | sim wake |
| Release step at 1.1 MHz, earliest release, worst of 10 mismatch samples, mV | 0.87 | 0.91 | 0.81 | ≤ 2 | sim wake_fast |
| ±1 mV step kept 100 ms later, worst sign and of 10 mismatch samples, output filter in, % | 99.2 | 99.8 | 91.8 | ≥ 73 | sim droop, `.ci/run` of 536ca33 |

Every other value that the pins accept was run on transistors at its extremes: hold = 0 and 127 on the pins (sim wake_short, sim wake_long), 1.1 MHz with the earliest release (sim wake_fast), and a power-down after a long one with one electrode doubled (sim wake_unequal). Every hold from 0 to 127, a one-cycle `enable`, power-downs of 1 and 3 cycles and `rst_n` pulses were run on the model (sim seq_tb). A slower clock only lengthens the hold and the time to the output filter.

## Output filter and sampled noise

A sampler on OUT takes noise from the whole band, not only from the passband. Without the filter, the closed loop passes the amplifier's white noise up to its f_high. A 10 pF sampler then took 7.07 µVrms referred to the input at ff_hot with the former 6.0 pF Cm1, and 8.4 µVrms at tt with the faster loop that the frozen noise needs (`.noise` from 0.5 Hz to 100 MHz, schematic amplifier). `salta_out` puts 4.1 MΩ of `rhigh` in series with OUT, which with the 10 pF sampler makes a pole at 3.9 kHz at tt (3.1 MΩ at best-case passives, 5.2 MΩ at worst case). A transmission gate shorts the resistor through the reset and the settling, and `filter_on` opens it 48 cycles after the release. Its own noise is kT/C on the sampler, 20 µV at OUT or 0.2 µV at the input. 2 pF on the amplifier's output inside the block keep the outer reset switch's charge from kicking that node at release.

| | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Noise that a 10 pF sampler takes from OUT, 0.5 Hz to 100 MHz, input-referred, µVrms | 4.60 | 4.39 | 5.45 | ≤ 7 | sim noise |

Because of the filter, OUT is no low-impedance output once `filter_on` is high. The sampling capacitor must stay on OUT and track it, and anything else that loads OUT adds to the 10 pF in the pole. The wake times above hold at OUT with the filter in.

## Input range

The channel stores the input level at release, so its input range is relative to that level, not to the ECG baseline. OUT rests at VCM = 0.2 · VDD, and the amplifier keeps its closed-loop gain to within 10 % from 5 mV to 1.19 V at its output (the model bench's gain-of-11 sweep on the extracted amplifier, `model/fit_amp.sp`). That gives an input range of −2.1 to −2.6 mV below and +8.6 to +10.5 mV above the level at release over the corners (records, Linearity). At the edges the model's THD of a 10 Hz sine stays under 0.007 % (records). The model does not carry the transistors' gradual loss of gain near the limits, so that figure is a lower bound there.

A wake released on the 2 mV peak of an R wave sends OUT about 200 mV down when the ECG returns to its baseline (sim release_peak), which is about as far as OUT goes. On its own the channel recovers from a clipped output only with the pseudo-resistor's time constant R · Cf, which is seconds at tt and longer at ss_cold. When OUT reaches its lower limit, repeat the reset: take `enable` low and high again. This brings OUT back within 0.09 mV of the first wake's level (sim release_peak).

A ±1 mV differential step after a wake keeps at least the share in the table above 100 ms later, equal for both signs, because each pseudo-resistor is two elements back to back in one n-well, which a buffer holds at their middle node.

The edges above come from a gain-of-11 sweep of the amplifier, which is 1 to 2 % optimistic. At the channel's own loop gain of 100 (a second sweep in `model/fit_amp.sp`, the extracted amplifier closed at a gain of 100, 10 % gain loss, counted from VCM where OUT rests at release), the input range is:

| | tt | ss_cold | ff_hot | ff, 1.08 V, 70 °C | Run |
|---|---|---|---|---|---|
| Lower edge below the level at release, mV | −2.34 | −2.09 | −2.55 | −2.03 | sim model |
| Upper edge above the level at release, mV | +9.42 | +8.48 | +10.35 | +8.42 | sim model |

These are the `range_low_mv` and `range_high_mv` figures of the `model` bench, run with `signoff sim signoff/salta.toml model --corner CORNER` (and `--at vdd=1.08` at ff_hot for the crossing) on the circuits of commit 99f7209. No row holds them.

The figures hold for a 50 Hz common mode of up to 100 mVpp at the electrodes (sim cmrr_tran). A common mode of 1 Vpp fails, because X leaves the input pair's range and OUT's level moves. Without a right-leg drive a body can carry that much.

## Electrode steps

A step on an electrode charges the electrode's own capacitance through Cin. A 300 mV step with the 51 kΩ ∥ 47 nF model leaves 20 pF / 47 nF · 300 mV = 128 µV there, which relaxes with 51 kΩ · 47 nF = 2.4 ms, awake or asleep. A step just before a wake therefore delays the wake to about 0.73 ms at tt, and no setting of the channel shortens that. A step 10 ms before the wake leaves the wake at 14.5 µs (sim wake_estep).

## Power-down

With `enable` low the bias and amplifier gates are clamped off, the gated divider is open at both ends, the keep-alive divider holds VCM, X+ and X− are held at VCM, and OUT is pulled to VSS. The electrodes see no step at a wake, however unequal they are, except at the first wake after power-up (sim wake_unequal: 14.5 µs with one electrode doubled). In power-down the well buffers are off and the output filter's gate is closed.

The power-down supply current is the current of `vdd` and `vddd` together, with the clock running at 1 MHz, and the worse of a cold start and the state after a full wake and return. The analog side is run through a wake and back with the co-simulated sequencer, and its `vdd` current is averaged over 90 µs before the wake and from 20 µs to 100 µs after the return. The routed sequencer (the flow's netlist on the kit's cell netlists, each net loaded by its SPEF capacitance) and its four output buffers are run on transistors in power-down after the sequencer's reset, and their `vddd` current is averaged over ten clock cycles. While the channel sleeps, the kit's clock gate stops the clock of every register but the two-flop synchroniser, so the clock costs the gate, the two flip-flops and the clock wire. The rest is the leakage of the 112 cells and the four buffers, which dominates at ff_hot. The figures are from sim powerdown (2026-12-26). At the crossings of the ranges the same bench gave 0.736 µA at ff devices, 1.32 V, 70 °C with worst-case passives, 0.630 µA at ff devices, 1.08 V, 70 °C, and at most 0.164 µA at the others (`make crossings` of commit ee84220).

The routed sequencer is not run through a wake on transistors, because ngspice stops there with "timestep too small" on the kit's flip-flops. The state after a wake is that after the reset: the Icarus clock gate test (`make seq`) checks after each of 300 wakes that every register is back at its reset value within four clock edges of `enable` falling, and that the gated clock stays still until the next wake.

## Thick-oxide devices at X

Every device whose gate or diffusion touches X+ or X− is `sg13_hv`: the input pair, the X-side reset devices and their dummies, and the pseudo-resistors. A thin-oxide `sg13_lv_pmos` of 10 µm × 1 µm at |VGS| = 0.4 V draws 4.9 pA of gate current at tt, 26 pA at ff_hot and 0.87 pA at ss_cold (char hv_pair), which would collapse the pseudo-resistor, add shot noise through Cin and make OUT drift after release. The `sg13_hv_pmos` draws none in the kit's models. The wide thick-oxide pair (W/L 429) needs 0.61 V of |VGS| at ss_cold (char hv_pair), which sets the reference ratio at 0.20.

## Layout

The amplifier is 68.7 µm × 383.7 µm (26,343 µm²), with a two-dimensional common-centroid input pair with dummies inside a contacted p+ guard ring to vss, interdigitated mirrors, and the two Miller capacitors over the resistors and the NMOS stacks (`layout/salta_amp.tcl`, `make layout-png`). It is clean in the kit's DRC and antenna decks, matches its schematic in LVS, and passes the project's own checks (`make rules`): the worst N+ distance to a contacted substrate tie is 16.4 µm (LU.b, at most 20 µm), the pair's well is 2.10 µm from the vdd well (NW.b1, at least 1.80 µm), and the centroids of M1/M2, M3/M4 and M11/M12 coincide. Density is left to the chip's fill, since every minimum-density rule fails on a block of this size.

![Amplifier layout](salta_amp_layout.png)

## Sequencer

`salta_seq` is synthesisable SystemVerilog (`rtl/salta_seq.sv`). In the channel benches it runs inside ngspice through `d_cosim` and Verilator, in the power-down bench it runs as its routed netlist on the kit's cells, and its outputs reach the analog blocks through `sg13g2_buf_1` cells on `vddd`. One counter counts the hold and then the cycles to the output filter. The kit's clock gate `sg13g2_lgcp_1` clocks every register but the synchroniser only while the synchronised `enable`, its copy one cycle later or `bias_en` is high, and every register holds its reset value through a power-down.

| Signal | After `rst_n` | Behaviour |
|---|---|---|
| `bias_en` | 0 | rises at the third rising edge after `enable` rises (two-flop synchroniser), falls at the fourth rising edge after `enable` falls |
| `amp_reset` | 1 | falls at the max(`hold`, 11)th rising edge after `bias_en` rises, rises at the third rising edge after `enable` falls |
| `ready` | 0 | rises at the rising edge after `amp_reset` falls, falls with `amp_reset` |
| `filter_on` | 0 | rises at the 48th rising edge after `amp_reset` falls, the 47th after `ready` rises, and puts the output filter in, falls with `amp_reset` |

A falling `enable` aborts any count. `amp_reset` is never low while `bias_en` is low, and `ready` is never high while `amp_reset` is high. `rst_n` is asynchronous and sets every register at once. In the co-simulated view, drive `rst_n` high first and then low. Verilator sees no edge on a reset that is low from time zero, so the registers behind the clock gate then start at zero (`amp_reset` low, and no reset hold on the first wake). Release `rst_n` with the clock stopped or at least 10 ns away from a rising edge, because the sequencer has no reset synchroniser. The clock must run from `enable` rising until the 47th rising edge after `ready` rises, and from `enable` falling until the fourth rising edge after it. `bias_en`, `amp_reset` and `filter_on` move only on clock edges, so a clock stopped earlier leaves the output filter out after a wake, or the channel awake and drawing its full supply current after `enable` falls.

| Check | Result | Run |
|---|---|---|
| Self-checking bench around the channel model: every hold from 0 to 127, `enable` dropped in the hold and for one cycle, power-downs of 3 and 1 cycles between bursts, `rst_n` pulsed in a hold and after `ready`, each output checked at every clock edge against the bench's own reference with a minimum hold of 11, and OUT within 1 mV of its level from 5 µs after each `ready` | 0 failures in 77,304 output checks at 19,326 edges, 135 wakes settled (worst 68 µV) | sim seq_tb |
| Reset test in Icarus: 200 rounds of X, Z, 0 and 1 on every input while `rst_n` is low, then 200 cycles | 0 unknown outputs in 85,200 samples | sim seq_reset |
| Clock gate test in Icarus: 300 wakes of 1 to 200 cycles with holds across the pin's range, each register checked against its reset value from the fourth edge after `enable` falls, and the gated clock's edges counted while the channel sleeps | 0 faults in 602 checks | `make seq` |
| OpenROAD flow (ORFS, `sg13g2_stdcell`), slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners, each with a 5 % derate | 103 cells with 14 flip-flops and the clock gate after synthesis, 112 cells and 1,530 µm² after routing, on a 141 µm × 145 µm die; worst setup slack 9.08 ns, worst hold slack 0.088 ns, 0 routing violations | `make seq-netlist` (2026-12-26), the same script as sim seq_flow |

The setup figure is the 10 ns bound that `flow/salta_seq.sdc` puts on the asynchronous `rst_n` and `enable`. The clocked paths have about 798 ns to spare at 1 MHz.

## Channel model

`model/salta_channel.va` is a continuous-time Verilog-A model for OpenVAF with the pins `inp inn out en rst vdd vss`, where `en` and `rst` are the sequencer's `bias_en` and `amp_reset` at logic levels, and `out` is the amplifier's output. `model/salta_channel_model.spice` puts it behind the same sequencer and pins as `salta_channel`, with the transistor-level output filter `salta_out` after it. The model contains the input network (Rs, Cin, Cf, the pseudo-resistor, the reset switches of both sides with the transistors' gate logic, and the capacitance of X), a two-pole amplifier whose first stage saturates like a differential pair, an output limited to its range, white and flicker noise referred to the input, the bias start-up, the reference, the release charge and the switch kick at release. Reset and power-down act through smooth functions of `en` and `rst`.

The `model` bench fits the model at each corner from block runs of the transistors and then runs it against the transistors with the same sequencer:

| Parameter | Taken from |
|---|---|
| `cin` (with `cf` at its drawn 200 fF) | midband gain of the channel at the amplifier's output (`model/fit_front.sp`) |
| `f_low` | lower −3 dB corner of the channel |
| `c_x` | upper −3 dB corner, against the amplifier's GBW |
| `a0`, `p1`, `p2` | two-pole fit of the extracted amplifier's open loop on 10 pF (`model/fit_amp.sp`) |
| `out_low`, `out_high` | range of a gain-of-11 sweep of the amplifier |
| `v_pair` | the follower's slew between 30 and 70 % of a 200 mV step down, against GBW (`model/fit_start.sp`) |
| `tau_bias`, `tau_ref` | amplifier current after an enable step, and the reference from a cold start |
| `noise_white`, `noise_flicker` | fit of the channel's input-referred `.noise` density from 0.5 Hz to 1 kHz |
| `release_step` | OUT's step at a release 11 µs after `en` (`model/fit_wake.sp`) |
| `kick_step`, `tau_kick` | OUT's largest swing within 0.5 µs of the same release, and its decay |
| `r_switch` | a 10 mV step on one input lead of a second input network held in reset |
| `idd_on`, `idd_off` | supply current of the same run, awake and in power-down |

`rs`, `r_out`, `r_pulldown`, `tau_keep`, `v_corner` and `v_edge` are fixed values, not fits. The defaults in the file are the tt fit.

The model's wake error is the worst of three comparisons with the transistors, each with the same sequencer and electrodes: the noiseless wake, the settling of a 4 mV differential step applied after the wake window (to within 1 % of its change), and the wake with ±3σ of the corner's frozen release noise, applied as a differential lead step 0.2 µs after the release. A lead step of v hands each X island the charge Cin · v, as the frozen noise does. Each comparison row was run once on a mutated copy of the model (sim model on the copy). With the GBW of the first stage cut to a quarter, the wake error was 370 % and the f_high error 75 % at tt. With the release charge four times too large, the release steps differed by 1.72 mV and the wake error was 42 % at ff_hot, while at tt, where the step itself is 0.07 mV, the difference stayed at 0.19 mV, inside the 0.25 mV row.

| Figure | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors | ff_hot, model | ff_hot, transistors |
|---|---|---|---|---|---|---|
| Wake time, no noise, µs | 14.50 | 14.50 | 14.50 | 14.50 | 14.50 | 14.50 |
| Settling of a 4 mV step after the wake, up, µs | 239.3 | 238.7 | 301.8 | 301.6 | 164.4 | 164.2 |
| Wake with +3σ of the frozen noise, µs | 46.3 | 45.2 | 56.8 | 55.8 | 38.9 | 36.1 |
| Wake with −3σ of the frozen noise, µs | 46.4 | 45.3 | 56.1 | 55.5 | 40.0 | 36.8 |
| Wake error, worst of the comparisons, % (limit 20) | 2.45 | | 1.69 | | 8.76 | |
| Follower settling, enable to OUT's last entry into ±1 mV, `ready` left out, µs | 5.43 | 6.19 | 6.50 | 7.45 | 4.60 | 13.51 |
| Release step, signed, mV (difference at most 0.25) | −0.058 | −0.067 | −0.374 | −0.366 | 0.594 | 0.548 |
| Gain, one lead driven, dB | 39.99 | 40.00 | 40.00 | 40.01 | 40.00 | 40.01 |
| Lower −3 dB corner, Hz | 0.00354 | 0.00353 | 0.00054 | 0.00053 | 0.190 | 0.190 |
| Upper −3 dB corner at the amplifier's output, Hz (error at most 5 %) | 13637 | 14105 | 10113 | 10367 | 17986 | 18790 |
| Input noise, 0.5 Hz to 1 kHz, µVrms | 3.50 | 3.54 | 3.56 | 3.60 | 3.67 | 4.10 |

The step's settling is set mostly by the output filter, which both sides share, so the frozen-noise wake is the comparison that sees the model's own bandwidth. The follower settling inside the reset is printed and gates nothing. At ff_hot the transistors' OUT stays outside the 1 mV band until the release, and the model's does not. The model's noise fit is 10 % low at ff_hot, where the pseudo-resistor's noise near the 0.19 Hz corner bends the density away from white plus flicker.

The `model_gain` row holds the model's gain at every corner, and the planted fault `tests/faults/cin_instance_short.patch` (one Cin− instance shorted) moves it out of range. The `model_f_high` and `model_release` rows hold the model's upper corner and release step to the transistors'.

## Long records

`make records` fits the model at every corner and runs what is too long for CI on it. *Long records on the channel model* holds every result, from `make records` on commit 16d1455. In short, with the model only:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input range about the level at release, from the model's output limits, mV | −2.35 to +9.52 | −2.09 to +8.57 | −2.55 to +10.47 |
| Highest THD of a 10 Hz sine on a ±1 mV offset, amplitudes up to 1 mV and 3 mV, % | 0.0018 | 0.0010 | 0.0001 |
| THD with the sine's peak at the edge of the range, worse offset, % | 0.0040 | 0.0068 | 0.0009 |
| Input-referred noise of a 100 s record, 0.5 Hz to 1 kHz, µVrms | 3.38 | 3.44 | 3.54 |
| The same on the transistors (`.noise`), µVrms | 3.54 | 3.60 | 4.10 |
| Slowest of 250 wakes, one every 4 ms, with a 10 Hz, 0.2 mV sine at the input, µs | 14.53 | 14.53 | 14.53 |
| Average power at 1.2 ms awake in 4 ms, µW | 20.3 | 13.0 | 32.3 |

The noise record must lie within 10 % of the transistors' noise, and at ff_hot it is 13.5 % low, which `make records` reports as a miss. The model's white-plus-flicker fit misses the pseudo-resistor's noise near the 0.19 Hz corner there. The edge of the range keeps the sine's peak 20 mV inside the model's output limits, with the decaying offset allowed for, and a case within 10 mV of a limit is refused. The THD near the edge is not yet held against a transistor run.

## Curves

`make plots` runs the benches behind these curves at tt, ss_cold and ff_hot (`signoff sim signoff/salta.toml ac noise wake loop --samples 0`, into `build/plots/runs`) and draws them with gnuplot. `make channel` draws the first one at tt. All of them were made with `make plots` on the circuits of commit 99f7209 and are transistor simulations with the extracted amplifier.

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

Every row of the specification is built and met at tt, ss_cold and ff_hot, and so is every row of the project's own except the stretch goal of the frozen-noise wake. `signoff/pending` lists that stretch goal, which the second item below describes, and the rows that miss or go without a figure at the crossings of the ranges (`make crossings` of commit ee84220), which the fourth item describes. These findings stay open:

- The first-stage mirror pole (175 to 190 kHz) lies below the reset-loop crossover (637 to 1152 kHz). Shorter mirror devices raised the input noise and a shorter M13 lowered the margin, so neither was kept (*Port note: the DMCNR-DFC amplifier at 1.2 V*, "Two-pole check").
- The ±3σ frozen-noise wake misses its 50 µs stretch goal at ss_cold (53.8 µs, 59.4 µs in the worst mismatch sample).
- The noise record at ff_hot is 13.5 % below the transistors' noise, outside its 10 % criterion, and the records have no THD criterion against a transistor run yet.
- At the crossing of ss devices, 1.32 V, 0 °C and worst-case passives, the `ac`, `noise` and `leak` benches find no operating point without ties on the pseudo-resistors' middle nodes, and a starting guess at VCM on those nodes did not help (`make crossings` of commit ee84220, *SALTA at the crossings of its ranges*). At ss devices, 1.08 V, 0 °C and best-case passives, X− − OUT reads 150 mV from a net current of 4e-17 A, at the solver's resolution, over a pair of about 3.6 PΩ. Neither is mended.
- The extracted amplifier loses about 10 dB of CMRR without mismatch against its schematic, which has not been traced.
- The bottom plates of Cin and Cf face X in the schematic, and they are to be turned when the input network is drawn.
- The routed sequencer runs on transistors only in power-down after its reset. Through a wake, ngspice stops with "timestep too small" on the kit's flip-flops, so the state after a wake is shown in Icarus on the RTL (the clock gate test), not on the cells.
