# Port note: the DMCNR-DFC amplifier at 1.2 V

SALTA's amplifier keeps the topology of Zhou et al., "Three-stage Amplifier Adopting Dual-miller with Nulling-resistor and Dual-feedforward Techniques" (Section 3, Figures 3 and 4): a high-gain first stage, a push-pull second stage whose pull-down is the feedforward stage Aa (M13, driven from the first-stage mirror), a push-pull output stage whose pull-down is the feedforward stage Af (M15, driven from the first stage's output), and two Miller capacitors, each with its own nulling resistor. The device names M1 to M15 are the paper's. The paper's amplifier was simulated in a 0.35 µm BCD process at 5 V with 100 pF ∥ 25 kΩ of load (its Section 4 and Table 1). This note says what changed for SG13G2 at 1.2 V and why, and checks the paper's two-pole approximation against the simulated amplifier.

## What changed

| | 5 V original (paper, Section 4, Table 1) | SALTA, tt | Reason |
|---|---|---|---|
| Supply | 5 V | 1.2 V, 1.08 V to 1.32 V | the SoC's analog supply |
| Devices | 0.35 µm BCD | `sg13_lv` (thin oxide), with an `sg13_hv_pmos` input pair | gate leakage at X, see below |
| Load | 100 pF ∥ 25 kΩ | 10 pF sampling load, no resistive load; in reset also X− with Cin through the switch | the channel drives an ADC's sampling capacitor |
| Supply current | 200 µA | 36.8 µA | the channel's 110 µW budget |
| DC gain | 121.2 dB | 106.6 dB | no resistive load, but short thin-oxide devices at 1.2 V |
| Unity-gain frequency | 6.1 MHz | 542 kHz | set by gm1/Cm1 at 1.1 µA per input device, for noise at low power |
| Phase margin | 52° | 76.0° on 10 pF | the reset follower needs margin with the X− network in its loop |
| Cm1, Cm2 | equal (assumption 3 of Section 3.1) | 6.0 pF, 2.0 pF (`cap_cmim`) | see below |
| Rm1, Rm2 | not given | 9.8 kΩ, 5.0 kΩ (`rppd`) | see below |

The SALTA figures at tt come from `tclsh scripts/char.tcl char/amp_poles.sp tt`: the schematic amplifier with its own bias and reference, open loop on 10 pF, closed at DC only. The amplifier's supply current is the current of its own supply in that run.

### Supply and devices

At 1.2 V the three stages each have a few hundred millivolts. The second and output stages are push-pull exactly as in the paper, so no stage needs a cascode. Every device other than the input pair is an `sg13_lv` device, with the first-stage mirror (M3, M4) and the second stage's feedforward device M13 at L = 30 µm. Those long devices keep the input pair in saturation at ff, 1.08 V and 70 °C, where the first design lost its CMRR (`doc/failures.md`).

### Thick-oxide input pair

The input pair's gates are the floating nodes X+ and X−, which rest on pseudo-resistors of 2.6 TΩ and more. A thin-oxide `sg13_lv_pmos` of 10 µm × 1 µm draws 4.9 pA of gate current at tt and 26 pA at ff_hot (`char/hv_pair.sp`), which would set X's level and add shot noise through Cin. The pair is therefore `sg13_hv_pmos`, which draws none in the kit's models. Its higher threshold is met with width: each device is 600 µm × 1.4 µm (W/L 429) in weak inversion, which gives gm1 = 26.7 µS at 1.1 µA and |VGS| = 0.61 V at ss_cold. The reference ratio of 0.20 follows from that |VGS|.

### Compensation values

The paper takes Cm1 = Cm2 to simplify its transfer function. Here Cm1 sets the unity-gain frequency through gm1/Cm1 and is 6.0 pF, which puts it near 700 kHz by that formula. Cm2 only has to keep the second stage's local loop stable and is 2.0 pF, which saves area and keeps the second stage's slew rate up. The output pole gm3/CL must lie well above the unity-gain frequency (the paper's Equation 17), and M14 (80 µm × 0.5 µm) gives gm3 = 554 µS at tt for 8.8 MHz on 10 pF.

### Feedforward stages

Aa (M13) and Af (M15) are kept, because they make both the second and the output stage push-pull at no extra current. At 1.2 V this matters more than at 5 V: the reset follower must charge 10 pF and X− from 0 V to VCM at every wake, and the class-AB output does so in about 2 µs.

### Nulling resistors

Rm1 and Rm2 are `rppd` poly resistors, whose sheet resistance gives 9.8 kΩ in 19 µm × 0.5 µm. The paper's Equation 5 places the zero z_LHP1 below the pole p_nd1 of Equation 9 when Rm1 ≫ 1/gm3. With 1/gm3 = 1.8 kΩ at tt, z_LHP1 = 1/(2π · Cm2 · (Rm1 + Rm2 − 1/gm3)) = 6.1 MHz and p_nd1 = 1/(2π · Rm2 · Cm2) = 15.9 MHz, both well above the unity-gain frequency.

### Load

The paper's 25 kΩ load is gone, so the output stage carries no DC load and its quiescent current is set only by gm3. The 10 pF load is ten times smaller than the paper's, which moves the output pole up and leaves margin for the extra capacitance of X− in the reset follower (about 20 pF at crossover, through the 20 kΩ lead resistor and the switch).

## Two-pole check

The paper approximates the amplifier by two poles (its Equation 15): the dominant pole p_−3dB = GBW/A_dc, with GBW = gm1/Cm1 (Equation 13), and the output pole p_nd3 = gm3/CL (Equation 11), which gives PM ≈ 90° − arctan(GBW/p_nd3) (Equation 16). The table compares these with the simulated amplifier at each corner.

The approximation uses the simulated gm of M1 and M14 from the same run, the drawn Cm1 of 6.0 pF and CL = 10 pF, all in hertz. The simulated dominant pole is the open loop's −3 dB frequency, and the simulated output pole is where the open loop's phase lag reaches 135°. Schematic figures come from `tclsh scripts/char.tcl char/amp_poles.sp CORNER`. Extracted figures come from the `model` bench (`signoff sim signoff/salta.toml model --corner CORNER`), whose two-pole fit takes the dominant pole at −3 dB and the second pole from the phase at unity gain, on the extracted amplifier with its bias and reference.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 (M1), µS, schematic | 26.7 | 21.4 | 32.3 |
| gm3 (M14), µS, schematic | 554 | 464 | 656 |
| GBW = gm1/(2π Cm1), approximation, kHz | 708 | 569 | 856 |
| Unity-gain frequency, schematic, kHz | 542 | 422 | 684 |
| A_dc, schematic, dB | 106.6 | 106.9 | 104.4 |
| p_−3dB = GBW/A_dc, approximation, Hz | 3.32 | 2.57 | 5.16 |
| p_−3dB, schematic, Hz | 3.11 | 2.18 | 5.42 |
| p_nd3 = gm3/(2π CL), approximation, MHz | 8.82 | 7.38 | 10.45 |
| Frequency of 135° lag, schematic, MHz | 8.33 | 7.56 | 8.31 |
| PM from Equation 16, degrees | 85.4 | 85.6 | 85.3 |
| Phase margin, schematic, degrees | 76.0 | 76.5 | 75.6 |
| Dominant pole, extracted, Hz | 3.08 | 2.18 | 5.27 |
| Second pole from the phase at unity gain, extracted, MHz | 2.35 | 1.92 | 2.83 |
| Unity-gain frequency, extracted, kHz | 539 | 419 | 680 |
| Phase margin, extracted, degrees | 77.1 | 77.7 | 76.5 |

The dominant pole lands within 16 % of the approximation at every corner. The output pole, read where the lag reaches 135°, lands within 6 % at tt and 3 % at ss_cold, and 20 % low at ff_hot. The approximation overestimates the unity-gain frequency by 25 to 35 %, and the phase margin by about 9°.

The two poles alone leave 4° of lag beyond 90° at unity gain, against 14° simulated, so the rest comes from pole-zero pairs that the paper takes as cancelled. That is also why the second pole of the two-pole fit on the extracted amplifier, which takes all of that lag, lies near 2 MHz rather than near the 135° point. The likeliest pair is the first-stage mirror node, which carries the gates of M3, M4 and M13 (about 2,000 µm² of gate at L = 30 µm). A hand estimate puts its pole near 1 MHz with the mirror's zero at twice that, which adds roughly 10° at 542 kHz. This is an estimate from the gate area, and no simulation here isolates that node. The same node and the gates of M10 and M15 on the first stage's output may also explain why gm1/Cm1 reads high, and this note does not separate the two. The margin that the channel needs is measured directly in any case: 72 to 74° in the reset loop (`loop` bench) and 77 to 80° on the extracted amplifier alone (`amp_pm` bench of `signoff/salta_amp.toml`).

The schematic runs named above were made on commit 1f63d13, and the model bench runs on commit 96eaa98, where `make records` ran them. The amplifier and its bias did not change between the two.
