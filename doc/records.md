# Long records on the channel model

This page is written by `make records` (`scripts/records.tcl`) and is not edited by hand.
Every record is a run of the Verilog-A model, with the card that the model bench fitted at that corner
(`signoff sim signoff/salta.toml model`, run folders under `build/records/fit`).
The transistors' figures that the noise is held against come from the same model bench runs.

## Linearity

A 10 Hz sine is applied differentially through the electrode model, 0.2 s after an offset step of +1 mV or -1 mV
that follows the release at 1 ms. THD takes the second to fifth harmonics of OUT from 0.3 s to 0.8 s, with
the offset's decay fitted out. The largest amplitude of each offset is the edge of the input range: the
sine's peak stops 20 mV at OUT short of the model's output limit, with the offset taken where it comes
closest to that limit between the sine's start at 0.2 s and the window's end at 0.8 s, because the offset
decays through the lower corner. A case whose OUT comes within 10 mV of either limit is refused. The
model's output limits are the levels at which the extracted amplifier's gain-of-11 sweep loses 10 % of
its gain (model bench), with 20 mV corners. The model does not carry the transistors' gradual loss of
gain inside those limits, so its THD near the edge is a lower bound.

| Corner | Input range below the level at release, mV | above, mV |
|---|---|---|
| tt | -2.35 | +9.52 |
| ss_cold | -2.09 | +8.57 |
| ff_hot | -2.55 | +10.47 |

| Corner | Offset, mV | Amplitude, mV | Gain against Cin/Cf | THD, % |
|---|---|---|---|---|
| tt | +1.0 | 0.10 | 1.000 | 0.0000 |
| tt | +1.0 | 0.20 | 1.000 | 0.0000 |
| tt | +1.0 | 0.50 | 1.000 | 0.0000 |
| tt | +1.0 | 1.00 | 1.000 | 0.0000 |
| tt | +1.0 | 2.00 | 1.000 | 0.0000 |
| tt | +1.0 | 3.00 | 1.000 | 0.0008 |
| tt | +1.0 | 3.13 | 1.000 | 0.0017 |
| tt | -1.0 | 0.10 | 1.000 | 0.0000 |
| tt | -1.0 | 0.20 | 1.000 | 0.0000 |
| tt | -1.0 | 0.50 | 1.000 | 0.0002 |
| tt | -1.0 | 1.00 | 1.000 | 0.0018 |
| tt | -1.0 | 1.15 | 0.999 | 0.0040 |
| ss_cold | +1.0 | 0.10 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 0.20 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 0.50 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 1.00 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 2.00 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 2.88 | 1.000 | 0.0026 |
| ss_cold | -1.0 | 0.10 | 1.000 | 0.0001 |
| ss_cold | -1.0 | 0.20 | 1.000 | 0.0002 |
| ss_cold | -1.0 | 0.50 | 1.000 | 0.0010 |
| ss_cold | -1.0 | 0.89 | 1.000 | 0.0068 |
| ff_hot | +1.0 | 0.10 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 0.20 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 0.50 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 1.00 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 2.00 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 2.78 | 0.999 | 0.0009 |
| ff_hot | -1.0 | 0.10 | 0.999 | 0.0000 |
| ff_hot | -1.0 | 0.20 | 0.999 | 0.0000 |
| ff_hot | -1.0 | 0.50 | 0.999 | 0.0000 |
| ff_hot | -1.0 | 1.00 | 0.999 | 0.0001 |
| ff_hot | -1.0 | 1.46 | 0.999 | 0.0006 |

The plot draws THD below 0.00001 % at that floor.

![THD against amplitude](record_thd.png)

## Noise

A 100 s record of seeded noise (seed 20261225), drawn at 8 kHz with the density that the model bench
fitted (white plus flicker), enters in the positive lead, because the model's own noise sources are
silent in a transient. OUT, divided by Cin/Cf, gives the input-referred spectrum (Welch, 65536-point
Hann segments). The first second after release is left out.

The record is held against the transistors' input noise from `.noise` in the model bench
(`model/fit_front.sp`, extracted amplifier), and must lie within 10 % of it.

| Corner | Input-referred noise of OUT, 0.5 Hz to 1 kHz, µVrms | Transistors, µVrms | Noise of the source alone, µVrms | Record against transistors, % | Within 10 % | Samples | Rate, Hz |
|---|---|---|---|---|---|---|---|
| tt | 3.383 | 3.540 | 3.437 | -4.4 | met | 800001 | 8000 |
| ss_cold | 3.443 | 3.596 | 3.499 | -4.2 | met | 800001 | 8000 |
| ff_hot | 3.543 | 4.096 | 3.608 | -13.5 | missed | 800001 | 8000 |

![Spectrum of the noise record](record_noise.png)

## Burst train

The sequencer (Verilator, `d_cosim`) wakes the model every 4 ms for 1 s, with `enable` high for 1.2 ms and
hold = 10 on the pins, which the sequencer raises to its minimum of 11 cycles. The clock runs only around each
wake and each power-down, at 1 MHz. A 10 Hz sine of 0.2 mV amplitude, differential, is applied at the
electrodes throughout. Each wake and level is measured on OUT less Cin/Cf times the input's change since
that wake's release. The OUT spread is the range of that level 1 ms after each of the 250 enable edges.
The power is the supply's average over the whole second.

| Corner | Fastest wake, µs | Slowest wake, µs | OUT spread, mV | Last less first, mV | Average power, µW |
|---|---|---|---|---|---|
| tt | 14.50 | 14.53 | 0.030 | -0.001 | 20.25 |
| ss_cold | 14.50 | 14.53 | 0.043 | -0.001 | 13.04 |
| ff_hot | 14.50 | 14.53 | 0.024 | -0.001 | 32.30 |

