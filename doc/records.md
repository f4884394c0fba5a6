# Long records on the channel model

This page is written by `make records` (`scripts/records.tcl`) and is not edited by hand.
Every figure comes from the Verilog-A model, with the card that the model bench fitted at that corner
(`signoff sim signoff/salta.toml model`, run folders under `build/records/fit`).
No figure on this page comes from a transistor simulation.

## Linearity

A 10 Hz sine is applied differentially through the electrode model, 0.2 s after an offset step of +1 mV or -1 mV
that follows the release at 1 ms. THD takes the second to fifth harmonics of OUT from 0.3 s to 0.8 s, with
the offset's decay fitted out. The largest amplitude of each offset is the edge of the input range, the
amplitude at which the sine's peak on that offset reaches the model's output limit. The model's output limits
are the levels at which the extracted amplifier's gain-of-11 sweep loses 10 % of its gain (model bench),
with 20 mV corners. The model does not carry the transistors' gradual loss of gain inside those limits,
so its THD near the edge is a lower bound.

| Corner | Input range below the level at release, mV | above, mV |
|---|---|---|
| tt | -2.35 | +9.52 |
| ss_cold | -2.09 | +8.57 |
| ff_hot | -2.55 | +10.49 |

| Corner | Offset, mV | Amplitude, mV | Gain against Cin/Cf | THD, % |
|---|---|---|---|---|
| tt | +1.0 | 0.10 | 1.000 | 0.0000 |
| tt | +1.0 | 0.20 | 1.000 | 0.0000 |
| tt | +1.0 | 0.50 | 1.000 | 0.0000 |
| tt | +1.0 | 1.00 | 1.000 | 0.0000 |
| tt | +1.0 | 2.00 | 1.000 | 0.0000 |
| tt | +1.0 | 3.00 | 1.000 | 0.0018 |
| tt | +1.0 | 3.35 | 0.999 | 0.0396 |
| tt | -1.0 | 0.10 | 1.000 | 0.0000 |
| tt | -1.0 | 0.20 | 1.000 | 0.0001 |
| tt | -1.0 | 0.50 | 1.000 | 0.0004 |
| tt | -1.0 | 1.00 | 1.000 | 0.0041 |
| tt | -1.0 | 1.35 | 0.999 | 0.0506 |
| ss_cold | +1.0 | 0.10 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 0.20 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 0.50 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 1.00 | 1.000 | 0.0000 |
| ss_cold | +1.0 | 2.00 | 1.000 | 0.0001 |
| ss_cold | +1.0 | 3.00 | 1.000 | 0.0125 |
| ss_cold | +1.0 | 3.09 | 1.000 | 0.0396 |
| ss_cold | -1.0 | 0.10 | 1.000 | 0.0002 |
| ss_cold | -1.0 | 0.20 | 1.000 | 0.0005 |
| ss_cold | -1.0 | 0.50 | 1.000 | 0.0023 |
| ss_cold | -1.0 | 1.00 | 0.999 | 0.0333 |
| ss_cold | -1.0 | 1.09 | 0.999 | 0.1207 |
| ff_hot | +1.0 | 0.10 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 0.20 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 0.50 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 1.00 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 2.00 | 0.999 | 0.0000 |
| ff_hot | +1.0 | 3.00 | 0.999 | 0.0104 |
| ff_hot | +1.0 | 3.55 | 0.985 | 6.5220 |
| ff_hot | -1.0 | 0.10 | 0.999 | 0.0000 |
| ff_hot | -1.0 | 0.20 | 0.999 | 0.0000 |
| ff_hot | -1.0 | 0.50 | 0.999 | 0.0000 |
| ff_hot | -1.0 | 1.00 | 0.999 | 0.0002 |
| ff_hot | -1.0 | 1.55 | 0.999 | 0.0022 |

The plot draws THD below 0.00001 % at that floor.

![THD against amplitude](record_thd.png)

## Noise

A 100 s record of seeded noise (seed 20261225), drawn at 8 kHz with the density that the model bench
fitted (white plus flicker), enters in the positive lead, because the model's own noise sources are
silent in a transient. OUT, divided by Cin/Cf, gives the input-referred spectrum (Welch, 65536-point
Hann segments). The first second after release is left out.

| Corner | Input-referred noise of OUT, 0.5 Hz to 1 kHz, µVrms | Noise of the source alone, µVrms | Samples | Rate, Hz |
|---|---|---|---|---|
| tt | 3.374 | 3.436 | 800001 | 8000 |
| ss_cold | 3.431 | 3.498 | 800001 | 8000 |
| ff_hot | 3.535 | 3.602 | 800001 | 8000 |

![Spectrum of the noise record](record_noise.png)

## Burst train

The sequencer (Verilator, `d_cosim`) wakes the model every 4 ms for 1 s, with `enable` high for 1.2 ms and
hold = 10 on the pins, which the sequencer raises to its minimum of 11 cycles. The clock runs only around each
wake and each power-down, at 1 MHz. The OUT spread is the range of OUT
1 ms after each of the 250 enable edges. The power is the supply's average over the whole second.

| Corner | Fastest wake, µs | Slowest wake, µs | OUT spread, mV | Last less first, mV | Average power, µW |
|---|---|---|---|---|---|
| tt | 13.50 | 13.53 | 0.001 | -0.001 | 19.80 |
| ss_cold | 13.50 | 13.53 | 0.001 | -0.001 | 12.83 |
| ff_hot | 13.50 | 13.53 | 0.001 | -0.001 | 31.59 |

