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
| Unity-gain frequency | 6.1 MHz | 979 kHz | set by gm1/Cm1 at 1.1 µA per input device, for noise at low power |
| Phase margin | 52° | 79.3° on 10 pF | the reset follower needs margin with the X− network in its loop |
| Cm1, Cm2 | equal (assumption 3 of Section 3.1) | 2.7 pF, 2.0 pF (`cap_cmim`) | see below |
| Rm1, Rm2 | not given | 29 kΩ, 5.0 kΩ (`rppd`) | see below |

The SALTA figures at tt come from `tclsh scripts/char.tcl char/amp_poles.sp tt`: the schematic amplifier with its own bias and reference, open loop on 10 pF, closed at DC only. The amplifier's supply current is the current of its own supply in that run.

### Supply and devices

At 1.2 V the three stages each have a few hundred millivolts. The second and output stages are push-pull exactly as in the paper, so no stage needs a cascode. Every device other than the input pair is an `sg13_lv` device, with the first-stage mirror (M3, M4) and the second stage's feedforward device M13 at L = 30 µm. Those long devices keep the input pair in saturation at ff, 1.08 V and 70 °C, where the first design lost its CMRR (`doc/failures.md`).

### Thick-oxide input pair

The input pair's gates are the floating nodes X+ and X−, which rest on pseudo-resistors of 2.6 TΩ and more. A thin-oxide `sg13_lv_pmos` of 10 µm × 1 µm draws 4.9 pA of gate current at tt and 26 pA at ff_hot (`char/hv_pair.sp`), which would set X's level and add shot noise through Cin. The pair is therefore `sg13_hv_pmos`, which draws none in the kit's models. Its higher threshold is met with width: each device is 600 µm × 1.4 µm (W/L 429) in weak inversion, which gives gm1 = 26.7 µS at 1.1 µA and |VGS| = 0.61 V at ss_cold. The reference ratio of 0.20 follows from that |VGS|.

### Compensation values

The paper takes Cm1 = Cm2 to simplify its transfer function. Here Cm1 sets the unity-gain frequency through gm1/Cm1 and is 2.7 pF, which puts it near 1.6 MHz by that formula. It was 6.0 pF until the wake was timed with the noise that the release freezes on X: that charge settles with the closed loop after release, and the smaller Cm1 makes the closed loop 2.2 times faster. Cm2 only has to keep the second stage's local loop stable and is 2.0 pF, which saves area and keeps the second stage's slew rate up. The output pole gm3/CL must lie well above the unity-gain frequency (the paper's Equation 17), and M14 (80 µm × 0.5 µm) gives gm3 = 554 µS at tt for 8.8 MHz on 10 pF.

### Feedforward stages

Aa (M13) and Af (M15) are kept, because they make both the second and the output stage push-pull at no extra current. At 1.2 V this matters more than at 5 V: the reset follower must charge 10 pF and X− from 0 V to VCM at every wake, and the class-AB output does so in about 2 µs.

### Nulling resistors

Rm1 and Rm2 are `rppd` poly resistors, whose sheet resistance gives 29 kΩ in 57 µm × 0.5 µm and 5.0 kΩ in 9.5 µm × 0.5 µm. The paper's Equation 5 places the zero z_LHP1 below the pole p_nd1 of Equation 9 when Rm1 ≫ 1/gm3. With 1/gm3 = 1.8 kΩ at tt, z_LHP1 = 1/(2π · Cm2 · (Rm1 + Rm2 − 1/gm3)) = 2.5 MHz and p_nd1 = 1/(2π · Rm2 · Cm2) = 15.9 MHz. Rm1 tripled with the smaller Cm1: at 9.8 kΩ the reset loop kept only 58.5 to 66° (schematic), and at 29 kΩ it keeps 74 to 78°.

### Load

The paper's 25 kΩ load is gone, so the output stage carries no DC load and its quiescent current is set only by gm3. The 10 pF load is ten times smaller than the paper's, which moves the output pole up and leaves margin for the extra capacitance of X− in the reset follower (about 20 pF at crossover, through the 20 kΩ lead resistor and the switch).

## Two-pole check

The paper approximates the amplifier by two poles (its Equation 15): the dominant pole p_−3dB = GBW/A_dc, with GBW = gm1/Cm1 (Equation 13), and the output pole p_nd3 = gm3/CL (Equation 11), which gives PM ≈ 90° − arctan(GBW/p_nd3) (Equation 16). The table compares these with the simulated amplifier at each corner.

The approximation uses the simulated gm of M1 and M14 from the same run, the drawn Cm1 of 2.7 pF and CL = 10 pF, all in hertz. The simulated dominant pole is the open loop's −3 dB frequency, and the simulated output pole is where the open loop's phase lag reaches 135°. Schematic figures come from `tclsh scripts/char.tcl char/amp_poles.sp CORNER`.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 (M1), µS, schematic | 26.7 | 21.4 | 32.3 |
| gm3 (M14), µS, schematic | 554 | 464 | 656 |
| GBW = gm1/(2π Cm1), approximation, kHz | 1572 | 1264 | 1902 |
| Unity-gain frequency, schematic, kHz | 979 | 743 | 1276 |
| A_dc, schematic, dB | 106.6 | 106.9 | 104.4 |
| p_−3dB = GBW/A_dc, approximation, Hz | 7.38 | 5.72 | 11.5 |
| p_−3dB, schematic, Hz | 6.86 | 4.82 | 11.96 |
| p_nd3 = gm3/(2π CL), approximation, MHz | 8.82 | 7.38 | 10.45 |
| Frequency of 135° lag, schematic, MHz | 7.27 | 6.70 | 7.51 |
| PM from Equation 16, degrees | 79.9 | 80.3 | 79.7 |
| Phase margin, schematic, degrees | 79.3 | 78.1 | 79.4 |
| First-stage mirror pole (n1d), schematic, kHz | 186 | 175 | 190 |
| Dominant pole, extracted, Hz | 6.78 | 4.80 | 11.58 |
| Second pole from the phase at unity gain, extracted, MHz | 6.06 | 4.15 | 7.86 |
| Unity-gain frequency, extracted, kHz | 977 | 742 | 1272 |
| Phase margin, extracted, degrees | 80.8 | 79.9 | 80.8 |

The dominant pole lands within 19 % of the approximation at every corner, and the phase margin within 2°. The output pole, read where the lag reaches 135°, lands 18 % low at tt, 9 % at ss_cold and 28 % at ff_hot. The approximation overestimates the unity-gain frequency by 49 to 70 %, far more than with the 6.0 pF Cm1.

The reason is a pole-zero pair that the paper takes as cancelled: the first-stage mirror node n1d, which carries the gates of M3, M4 and M13 at L = 30 µm, about 2,000 µm² of gate. A test current into that node (`char/mirror_pole.sp`) puts its pole at 186 kHz at tt, 175 kHz at ss_cold and 190 kHz at ff_hot, with the mirror's zero near twice that. An earlier version of this note estimated it near 1 MHz from the gate area, 5.5 times too high. The pole lies below the unity-gain frequency at every corner, so the feedforward stage that n1d drives (M13) lags where the paper has it lead, and the gain above the pole falls as if a fraction of gm1 were lost. Shorter mirror devices move the pole up but add their flicker noise (M3 and M4 at L = 12 µm took the channel's input noise from 3.54 to 5.59 µVrms at tt), and a shorter M13 alone raised the crossover and lowered the reset-loop margin to 51.6° at ss_cold. Both were tried on the schematic and neither was kept. The margin that the channel needs is measured directly: 74 to 78° in the reset loop (`loop` bench) and 80 to 86° on the extracted amplifier alone (`amp_pm` bench of `signoff/salta_amp.toml`).

The schematic runs above were made with `tclsh scripts/char.tcl char/amp_poles.sp CORNER` and `tclsh scripts/char.tcl char/mirror_pole.sp CORNER` on the circuit of this commit. The extracted rows come from the two-pole fit that the `model` bench makes of the extracted amplifier with its bias and reference, taking the dominant pole at −3 dB and the second pole from the phase at unity gain (sim model in the `.ci/run` of commit 99f7209).
