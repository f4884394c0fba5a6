# SALTA duty-cycled ECG channel — datasheet

IHP SG13G2, 1.2 V. Preliminary. The amplifier is drawn and every figure below simulates its extracted layout (Magic, capacitance only). The input network, bias, reference and the kit's buffers are schematics, with junction areas and estimated wire loads. The behavioural model is not built.

Figures name the run that made them. "sim BENCH" means `signoff sim signoff/salta.toml BENCH --corner CORNER`, as `signoff run` made it in the `.ci/run` of commit ef17c32 (2026-12-25). `make test` reruns all of them. "char DECK" means `tclsh scripts/char.tcl char/DECK.sp CORNER`.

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
| `hold6`..`hold0` | digital in | reset hold in clock cycles, 10 to 127; values below 10 are raised to 10 |
| `vdd`, `vddd`, `vss` | supply | analog supply, sequencer and buffer supply, ground |

## Operating conditions

VDD 1.08 V to 1.32 V, 0 °C to 70 °C, clock 0.9 MHz to 1.1 MHz. The corners simulated are tt (1.2 V, 27 °C), ss_cold (ss devices, worst-case passives, 1.08 V, 0 °C) and ff_hot (ff devices, best-case passives, 1.32 V, 70 °C). The crossings of these ranges are recorded in `doc/crossings.md`. The electrode model in every bench is 51 kΩ ∥ 47 nF per lead.

The reset follower settles to 10 µV at OUT 10.8 µs after `enable` at ss_cold. With the minimum hold of 10 cycles the release comes 11.5 µs after `enable` at 1 MHz and 10.5 µs at 1.1 MHz, so a faster clock would release an unsettled channel. A slower clock lengthens the wake by the hold's extra time.

## Electrical characteristics

| Parameter | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Gain at 40 Hz, dB | 40.00 | 40.00 | 39.99 | 39.5 to 40.5 at tt, 39 to 41 | sim channel |
| Low −3 dB corner, Hz | 0.0035 | 0.00054 | 0.18 | ≤ 0.5 | sim ac |
| High −3 dB corner, Hz | 6407 | 4713 | 8548 | ≥ 250 | sim ac |
| Input noise 0.5 Hz to 1 kHz, µVrms | 3.54 | 3.60 | 4.09 | ≤ 7 (stretch 4 at tt) | sim noise |
| CMRR at 50 Hz, one electrode doubled, worst of 20 mismatch samples, dB | 78.9 | 77.8 | 77.9 | ≥ 50 | sim cmrr |
| CMRR at 50 Hz from 100 mVpp of common mode after a wake, no mismatch, dB | 81.4 | 80.3 | 79.9 | ≥ 50 | sim cmrr_tran (commit 748771c) |
| PSRR at 50 Hz on `vdd`, input-referred, dB | 71.0 | 68.7 | 72.2 | ≥ 60 | sim psrr, sim psrr_tran |
| Analog supply power, µW | 65.7 | | | ≤ 110 at tt | sim power |
| Power-down supply current, µA | 0.089 | 0.057 | 0.232 | ≤ 1 | sim powerdown |
| Wake time, enable to OUT within 1 mV, hold 10, µs | 12.5 | 12.5 | 12.5 | ≤ 100 (stretch 50) | sim wake |
| Wake time, hold 127, µs | 129.5 | 129.5 | 129.5 | | sim wake_long |
| Reset-loop phase margin, 10 pF load, degrees | 74.0 | 72.4 | 74.0 | ≥ 50 | sim loop |
| Bias start-up, worse of enable edge and supply ramp, µs | 9.72 | 9.74 | 9.69 | ≤ 20 | sim startup |

The bias starts in 0.22 µs from an enable edge at tt (0.23 µs at ss_cold, 0.19 µs at ff_hot). The 9.7 µs figure is the start with the supply, which ramps in 10 µs.

## Schematic against extracted

Each figure below was run twice on the design of commit ef17c32: once with every block as its schematic (`signoff sim signoff/salta.toml BENCH --schematic --samples 0`) and once with the amplifier's extracted layout (the `.ci/run` above, and `--samples 0` for the CMRR, release and droop figures without mismatch). Only the amplifier is drawn, so only its parasitics differ.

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

The sequencer enables the bias and the reference, holds the amplifier in reset as a unity-gain follower for `hold` clock cycles (at least 10), then releases it and raises `ready` one cycle later. With `hold` = 10 at 1 MHz, `ready` rises 12.5 µs after `enable` at every corner. Releasing the reset leaves a deterministic step at OUT, which settles with the closed-loop time constant τcl = 1/(2π·f_high): 24.8 µs at tt, 33.8 µs at ss_cold and 18.6 µs at ff_hot.

| | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|
| Deterministic release step at OUT, no mismatch, mV | 0.089 | 0.099 | 0.43 | | sim wake_short (the same hold of 10) |
| Deterministic release step, worst of 20 mismatch samples, mV | 1.03 | 1.03 | 1.08 | ≤ 2 | sim wake |
| ±1 mV step kept 100 ms later, worst sign and of 10 mismatch samples, % | 99.7 | 99.8 | 92.6 | ≥ 73 | sim droop |

The release also freezes a random charge: kT/C of both floating nodes and the amplifier's noise. ngspice has no periodic noise analysis, so this is an estimate from `.noise` of the reset configuration (char reset_noise, schematic amplifier), which integrates the noise of the charge on each X island over the whole band:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Frozen release step at OUT, mV rms (estimate) | 4.56 | 4.15 | 5.25 |
| 3σ wake estimate, ready + τcl · ln((3σ + deterministic step) / 1 mV), µs | 78 | 98 | 64 |

The 3σ estimate stays under 100 µs only with the shortest hold. Use `hold` = 10.

## Input range

The channel stores the input level at release, so its input range is relative to that level, not to the ECG baseline. A wake released on the 2 mV peak of an R wave sends OUT 199 mV down when the ECG returns to its baseline, to 41 mV at tt, 17 mV at ss_cold and 66 mV at ff_hot (sim release_peak), which is about as far as OUT goes. About −2 mV of differential input below the level at release is therefore the lower end of the range. The upper end of the swing has not been simulated yet; a hand estimate gives VDD − 0.1 V. On its own the channel recovers from a clipped output only with the pseudo-resistor's time constant R · Cf, which is seconds at tt and longer at ss_cold. When OUT reaches its lower limit, repeat the reset: take `enable` low and high again. This brings OUT back within 0.27 mV of the first wake's level (sim release_peak).

A ±1 mV differential step after a wake keeps at least the share in the table above 100 ms later, equal for both signs, because each pseudo-resistor is two elements back to back in one n-well on their middle node.

## Electrode steps

A step on an electrode charges the electrode's own capacitance through Cin. A 300 mV step with the 51 kΩ ∥ 47 nF model leaves 20 pF / 47 nF · 300 mV = 128 µV there, which relaxes with 51 kΩ · 47 nF = 2.4 ms, awake or asleep. A step just before a wake therefore delays the wake to about 0.73 ms at tt, and no setting of the channel shortens that. A step 10 ms before the wake leaves the wake at 12.5 µs (sim wake_estep).

## Power-down

With `enable` low the bias and amplifier gates are clamped off, the gated divider is open at both ends, the keep-alive divider holds VCM, X+ and X− are held at VCM, and OUT is pulled to VSS. The electrodes see no step at a wake, however unequal they are, except at the first wake after power-up (sim wake_unequal: 12.5 µs with one electrode doubled). The power-down current is the worse of a cold start and the state after a full wake and return.

## Thick-oxide devices at X

Every device whose gate or diffusion touches X+ or X− is `sg13_hv`: the input pair, the X-side reset devices and their dummies, and the pseudo-resistors. A thin-oxide `sg13_lv_pmos` of 10 µm × 1 µm at |VGS| = 0.4 V draws 4.9 pA of gate current at tt, 26 pA at ff_hot and 0.87 pA at ss_cold (char hv_pair), which would collapse the pseudo-resistor, add shot noise through Cin and make OUT drift after release. The `sg13_hv_pmos` draws none in the kit's models. The wide thick-oxide pair (W/L 429) needs 0.61 V of |VGS| at ss_cold (char hv_pair), which sets the reference ratio at 0.20.

## Layout

The amplifier is 134 µm × 344 µm, with a two-dimensional common-centroid input pair with dummies, interdigitated mirrors and the two Miller networks (`layout/salta_amp.tcl`, `make layout-png`):

![Amplifier layout](salta_amp_layout.png)

## Curves

OUT during a wake and a 40 Hz, 1 mVpp differential test signal at tt (sim channel; volts against milliseconds):

![OUT at tt](channel_out.png)

Passband at tt (sim ac; gain in dB against log10 of frequency in hertz):

![Passband at tt](passband.png)

## Not yet built

The behavioural model and its agreement with the transistors, the sequencer's self-checking bench, Icarus reset test and OpenROAD flow, their planted faults, and the port note. `signoff/pending` lists them.
