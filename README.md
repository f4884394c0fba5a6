# SALTA

SALTA is a duty-cycled ECG front end for IHP SG13G2 at 1.2 V: one capacitively coupled channel with 40 dB of gain, which a wake sequencer switches on for each sample burst. It settles 14.5 µs after `enable` without noise, and within 54 µs at every corner with 3σ of the noise that the release freezes (59.4 µs at ss_cold in the worst of 20 mismatch samples, over the project's stretch goal of 50 µs). It is analog IP: xschem schematics of five blocks on the kit's devices, a hand-written top netlist, and a synthesisable SystemVerilog sequencer that runs inside ngspice through `d_cosim` and Verilator.

The amplifier is drawn (`layout/salta_amp.tcl`, Magic), clean in the kit's DRC, LVS and antenna decks and in the project's own well-spacing, contacted-tie and centroid checks, and every bench simulates its extracted netlist. The input network, the bias, the reference and the output filter are simulated as schematics. A Verilog-A model of the channel (`model/salta_channel.va`, OpenVAF) is fitted at each corner from block runs and carries the records that are too long for CI. The sequencer has a self-checking bench around that model, a reset test and a clock gate test in Icarus, and a run through the kit's OpenROAD flow, whose routed netlist is simulated on the kit's cells for the power-down current. `signoff/pending` lists only rows that miss or have no figure at the crossings of the ranges, outside the sign-off's corners, and the project's own stretch goal for the frozen-noise wake, missed at ss_cold (the datasheet's open items). The datasheet is `doc/datasheet.md`, the port from the 5 V original is described in `doc/port_note.md`, and the long records are in `doc/records.md`.

## Block diagram

```
 inp ──Rs──┬── Cin ──┬── X+ ─────────────┐
           │         ├── pseudo-R ── VCM │     ┌──────────────────┐  outa  ┌───────────┐
           │         ├── Cf ─────── vss  ├────►│ salta_amp        │        │ salta_out │
           │         └── reset ──── VCM  │     │ DMCNR-DFC,       ├──┬────►│ 4.1 MΩ,   ├──► out
 inn ──Rs──┴── Cin ──┬── X− ─────────────┘     │ three stages     │  │     │ bypass    │
                     ├── pseudo-R ─────────────┼──────────────────┼──┤     └─────▲─────┘
                     ├── Cf ───────────────────┼──────────────────┼──┤           │ filter
                     └── T-switch reset ───────┼──────────────────┼──┘
                        salta_input            └───▲──────────▲───┘
                                                   │ vbp, vbn │ en
   salta_ref: gated rhigh divider ──► VCM     salta_bias: constant-gm
   salta_seq: clk, rst_n, enable, hold[6:0] ──► bias_en, amp_reset, ready, filter_on
```

| Block | File | What it is |
|---|---|---|
| `salta_input` | `cells/salta_input.sch` | 20 kΩ `rppd` per lead, Cin 20 pF and Cf 200 fF in `cap_cmim`, a back-to-back thick-oxide pseudo-resistor pair per side with its n-well driven from the middle node by a buffer, T-type reset switches with dummies, local gate logic |
| `salta_amp` | `cells/salta_amp.sch` (typed out by `cells/salta_amp.tcl`), layout by `layout/salta_amp.tcl` | three-stage DMCNR-DFC amplifier with feedforward stages and two Rm-Cm networks |
| `salta_bias` | `cells/salta_bias.sch` (typed out by `cells/bias_ref.tcl`) | self-biased constant-gm bias with start-up and power-down |
| `salta_ref` | `cells/salta_ref.sch` (typed out by `cells/bias_ref.tcl`) | gated `rhigh` divider for VCM = 0.2 · VDD, `cap_cmim` filter, keep-alive divider |
| `salta_out` | `cells/salta_out.sch` | output filter: 4.1 MΩ of `rhigh` in series with OUT, shorted by a transmission gate until `filter_on`, 2 pF on the amplifier's output |
| `salta_seq` | `rtl/salta_seq.sv`, `rtl/salta_seq_cosim.v`, `netlist/salta_seq_cosim.spice` | wake sequencer, its `d_cosim` wrapper and the co-simulated view of its subcircuit; `rtl/sg13g2_lgcp_1.sv` is the simulators' model of the kit's clock gate |
| top | `netlist/salta_channel.spice` | the five blocks, the sequencer in the view that the deck includes, and its `sg13g2_buf_1` drivers |
| model | `model/salta_channel.va`, `model/salta_channel_model.spice` | continuous-time Verilog-A model of the channel, and the same top with the model in place of the blocks |
| flow | `flow/config.mk`, `flow/salta_seq.sdc`, `scripts/seq_flow.tcl`, `scripts/seq_netlist.tcl` | the sequencer through the kit's stock OpenROAD flow, and its routed netlist as a SPICE subcircuit of the kit's cells with the SPEF capacitance of each net (`make seq-netlist`, into `build/seq/`) |

## Thick-oxide devices at X

Every device whose gate or diffusion touches the floating nodes X+ and X− is an `sg13_hv` device: the input pair, the X-side reset devices and their dummies, and the pseudo-resistors. In the kit's models a thin-oxide `sg13_lv_pmos` of 10 µm × 1 µm draws 4.9 pA of gate current at tt and 26 pA at ff_hot (`char/hv_pair.sp`). Against pseudo-resistors of 2.6 to 1200 TΩ that current would set the DC level of X, add its shot noise through Cin and make OUT drift after release. The `sg13_hv_pmos` draws none. Every other device is `sg13_lv`.

## Wells on floating nodes

Each pseudo-resistor pair sits in an n-well of its own, whose junction to the substrate leaks about 10 fA per µm² at ff_hot. On the floating middle node that current would set f_low at 4.1 Hz. A unity-gain buffer drives each well to within a few millivolts of its middle node, and its thick-oxide input gate is all that touches the node, so the elements keep VBS = 0 as before and both signs droop alike. The schematic carries each well's junction to the substrate as the kit's `isolbox` with its p-well node on its n-well, which leaves exactly the box's `ddnwpsub` junction. The sign-off does not accept `ddnwpsub` on its own as a kit device. The benches tie no middle node: the operating point converges without a tie at every corner.

## Results

The figures below come from the `signoff run` in the `.ci/run` of commit 99f7209 on a clean clone with an empty HOME (2026-12-25), which ended SIGNOFF PASS on both configurations, unless a row names another run. In every bench the amplifier is its extracted layout (Magic, capacitance only) and the input network, bias, reference, output filter and kit buffers are schematics, which signoff reports as "met on the schematic". The sequencer holds the reset for at least 11 cycles of 1 MHz and puts the output filter in 48 cycles after the release. Rows marked "project" are the project's own, beside the specification's.

| Row | Run that made it | Kind | tt | ss_cold | ff_hot | Limit |
|---|---| --- |---|---|---|---|
| gain at 40 Hz, dB | `channel` bench | extracted amplifier, other blocks schematic | 40.00 | 40.00 | 40.00 | 39.5 to 40.5 at tt; 39 to 41 |
| f_low, Hz | `ac` bench, no ties on the middle nodes | extracted amplifier, other blocks schematic | 0.0035 | 0.00054 | 0.19 | ≤ 0.5 |
| f_low with gmin at 1e-17 S, Hz (project) | `ac_gmin` bench | extracted amplifier, other blocks schematic | 0.0036 | 0.00054 | 0.19 | ≤ 0.5, and equal to f_low |
| f_high at OUT, output filter in, Hz | `ac` bench | extracted amplifier, other blocks schematic | 3039 | 2283 | 4435 | ≥ 250 |
| input noise, µVrms | `noise` bench | extracted amplifier, other blocks schematic | 3.54 | 3.60 | 4.10 | ≤ 7; stretch 4 at tt |
| noise that a sampler takes from OUT, 0.5 Hz to 100 MHz, input-referred, µVrms (project) | `noise` bench | extracted amplifier, other blocks schematic | 4.60 | 4.39 | 5.45 | ≤ 7 |
| CMRR at 50 Hz, one electrode doubled, worst of 20 mismatch samples, dB | `cmrr` bench | extracted amplifier, other blocks schematic | 80.0 | 78.3 | 78.5 | ≥ 50 |
| the same at ff, 1.08 V, 70 °C, dB (project) | `cmrr` bench at ff_hot with vdd = 1.08 | extracted amplifier, other blocks schematic | | | 79.8 | ≥ 50 |
| the same without mismatch, from 100 mVpp of common mode after a wake, dB (project) | `cmrr_tran` bench | extracted amplifier, other blocks schematic | 82.0 | 80.8 | 80.6 | ≥ 50 |
| PSRR at 50 Hz, input-referred, dB (project) | `psrr` bench | extracted amplifier, other blocks schematic | 71.0 | 68.7 | 72.2 | ≥ 60 |
| the same from 10 mVpp after a wake, dB (project) | `psrr_tran` bench | extracted amplifier, other blocks schematic | 71.0 | 68.7 | 72.1 | ≥ 60 |
| power, µW | `power` bench | extracted amplifier, other blocks schematic | 66.1 | | | ≤ 110 at tt |
| power, worst of 20 mismatch samples, µW (project) | `power` bench | extracted amplifier, other blocks schematic | 73.7 | | | ≤ 110 at tt |
| power-down supply current, `vdd` and `vddd`, clock running at 1 MHz, µA | `powerdown` bench, worse of cold start and after a wake, `signoff sim` of 2026-12-26 | extracted amplifier, other blocks schematic, routed sequencer on the kit's cell netlists with SPEF loads | 0.152 | 0.089 | 0.782 | ≤ 1 |
| the routed sequencer's share on `vddd`, µA (project) | `powerdown` bench, `signoff sim` of 2026-12-26 | routed sequencer on the kit's cell netlists with SPEF loads | 0.062 | 0.031 | 0.545 | |
| wake time, noiseless, µs | `wake` bench, both wakes | extracted amplifier, other blocks schematic | 14.5 | 14.5 | 14.5 | ≤ 100; stretch 50 |
| wake time with ±3σ of the frozen release noise, worst of 20 mismatch samples, µs (project) | `frozen_wake` bench | extracted amplifier, other blocks schematic | 48.6 | 59.4 | 39.6 | ≤ 100; stretch 50 |
| the same without mismatch, µs (project) | `frozen_wake` bench | extracted amplifier, other blocks schematic | 44.8 | 53.8 | 37.1 | |
| wake time at the median frozen noise (±0.674σ), without mismatch, µs | `frozen_wake` bench | extracted amplifier, other blocks schematic | 28.3 | 32.4 | 27.1 | |
| frozen release noise at OUT, 3σ, mV | `frozen_wake` bench, from `.noise` of the reset configuration | extracted amplifier, other blocks schematic, estimate | 16.5 | 15.2 | 18.8 | |
| wake time with hold = 0 on the pins, µs (project) | `wake_short` bench | extracted amplifier, other blocks schematic | 14.5 | 14.5 | 14.5 | ≤ 100 |
| release step with hold = 0, mV (project) | `wake_short` bench | extracted amplifier, other blocks schematic | 0.07 | 0.37 | 0.52 | ≤ 2 |
| wake time at 1.1 MHz, enable just ahead of an edge, µs (project) | `wake_fast` bench | extracted amplifier, other blocks schematic | 12.75 | 12.75 | 12.75 | ≤ 100 |
| gain of a +8 mV step after a wake, near the upper edge of the range, dB (project) | `steps` bench, `.ci/run` of 536ca33 | extracted amplifier, other blocks schematic | 39.99 | 40.00 | 39.97 | 39 to 41 |
| gain of a −1.8 mV step after a wake, near the lower edge of the range, dB (project) | `steps` bench, `.ci/run` of 536ca33 | extracted amplifier, other blocks schematic | 39.99 | 39.99 | 39.98 | 39 to 41 |
| upper corner from the rise of the +8 mV and −1.8 mV steps, output filter in, worse of the two, Hz (project) | `steps` bench, `.ci/run` of 536ca33 | extracted amplifier, other blocks schematic | 3064 | 2302 | 4466 | ≥ 250 |
| wake time with hold = 127 on the pins, µs (project) | `wake_long` bench | extracted amplifier, other blocks schematic | 130.5 | 130.5 | 130.5 | ≤ 147 |
| wake after a long power-down, one electrode doubled, µs (project) | `wake_unequal` bench | extracted amplifier, other blocks schematic | 14.5 | 14.5 | 14.5 | ≤ 100 |
| wake 10 ms after a 300 mV electrode step in power-down, µs (project) | `wake_estep` bench | extracted amplifier, other blocks schematic | 14.5 | 14.5 | 14.5 | ≤ 100 |
| reset-loop phase margin, degrees | `loop` bench | extracted amplifier, other blocks schematic | 77.4 | 74.0 | 78.2 | ≥ 50 |
| bias start-up, worse of enable edge and supply ramp, µs | `startup` bench | extracted amplifier, other blocks schematic | 9.72 | 9.74 | 9.69 | ≤ 20 |
| net DC current into X, no ties on the middle nodes, fA (project) | `leak` bench | extracted amplifier, other blocks schematic | 0.024 | 0.031 | 0.23 | ≤ 10 |
| X+ − VCM, mV (project) | `leak` bench | extracted amplifier, other blocks schematic | 0.59 | 5.49 | 0.29 | ≤ 20 |
| X− − amplifier output, mV (project) | `leak` bench | extracted amplifier, other blocks schematic | 6.80 | 4.72 | 1.12 | ≤ 20 |
| OUT level after a repeated reset, released on a 2 mV R peak, mV (project) | `release_peak` bench | extracted amplifier, other blocks schematic | 0.005 | 0.010 | 0.010 | ≤ 2 |
| model's wake against the transistors', worst of the noiseless wake, a step after it and the ±3σ frozen-noise wake, % | `model` bench | model, and transistors with the extracted amplifier, other blocks schematic | 2.45 | 1.69 | 8.76 | ≤ 20 |
| model's gain, one lead driven, dB (project) | `model` bench | model | 39.99 | 40.00 | 40.00 | 39 to 41 |
| model's f_high against the transistors', % (project) | `model` bench | model and transistors | 3.32 | 2.46 | 4.28 | ≤ 5 |
| model's release step against the transistors', mV (project) | `model` bench | model and transistors | 0.010 | 0.008 | 0.046 | ≤ 0.25 |
| sequencer's self-checking bench, failed checks | `seq_tb` bench, once | RTL in Verilator around the model | 0 | | | 0 |
| unknown outputs after reset | `seq_reset` bench, once | RTL in Icarus | 0 | | | 0 |
| registers off their reset value or gated clock edges in power-down, 300 wakes | `make seq` and `tests/seq_gate.test`, outside the sign-off | RTL in Icarus | 0 | | | 0 |
| worst setup slack, slow and fast corners, 5 % derate, ns | `make seq-netlist` of 2026-12-26, the same script as the `seq_flow` bench | routed sequencer, OpenSTA | 9.08 | | | ≥ 0 |
| worst hold slack, slow and fast corners, 5 % derate, ns | `make seq-netlist` of 2026-12-26 | routed sequencer, OpenSTA | 0.088 | | | ≥ 0 |
| routing violations | `make seq-netlist` of 2026-12-26 | routed sequencer | 0 | | | 0 |
| amplifier alone, unity-gain phase margin on 10 pF, degrees | `amp_pm` bench of `signoff/salta_amp.toml` | extracted amplifier alone | 83.9 | 86.6 | 80.5 | ≥ 50 |
| amplifier alone, overshoot of 100 mV follower steps on 10 pF, worse of up and down, % (project) | `amp_step` bench of `signoff/salta_amp.toml` | extracted amplifier alone | 4.6 | 4.4 | 5.1 | ≤ 20 |

The leakage figures and the drops computed from them lie near the solver's current resolution (about 1e-17 A) and are bounds rather than measurements. The amplifier's layout is 68.7 µm × 383.7 µm (26,343 µm²), with zero errors in the kit's DRC and antenna decks and an LVS match, and it passes the project's own checks in `make rules`: the worst N+ distance to a contacted substrate tie is 16.4 µm (LU.b, at most 20 µm), the pair's well and the vdd well are 2.10 µm apart (NW.b1, at least 1.80 µm), no wide-metal spacing is violated, and the centroids of M1/M2, M3/M4 and M11/M12 coincide (`make rules` in the same `.ci/run`). The sequencer routes to 112 cells, 14 of them flip-flops, on a 141 µm × 145 µm die. While the channel sleeps, the kit's clock gate stops the clock of every register but the two-flop synchroniser, which must keep sampling `enable`. The power-down current counts `vdd` and `vddd`, with the clock running at 1 MHz: the analog side through a wake and back with the co-simulated sequencer, plus the routed sequencer on the kit's cells in power-down after its reset. The routed sequencer is not run through a wake on transistors, because ngspice stops there with "timestep too small" (Design failures, section "Power-down current of the sequencer"). The Icarus clock gate test shows instead that every register is back at its reset value within four clock edges of `enable` falling. The ±3σ wake misses its 50 µs stretch goal at ss_cold, and the noiseless wake meets the specification's.

| Mismatch row, worst of its fixed-seed samples | Run | Kind | tt | ss_cold | ff_hot | Limit |
|---|---| --- |---|---|---|---|
| release step, 20 samples, mV (project) | `wake` bench, both wakes | extracted amplifier, other blocks schematic | 1.00 | 1.08 | 1.21 | ≤ 2 |
| release step at 1.1 MHz, earliest release, 10 samples, mV (project) | `wake_fast` bench | extracted amplifier, other blocks schematic | 0.87 | 0.91 | 0.81 | ≤ 2 |
| step kept 100 ms after ±1 mV, worst sign, 10 samples, % (project) | `droop` bench, output filter in, `.ci/run` of 536ca33 | extracted amplifier, other blocks schematic | 99.2 | 99.8 | 91.8 | ≥ 73 |

Both stretch goals of the specification are met where it sets them: input noise of 3.54 µVrms at typical (goal 4) and a noiseless wake of 14.5 µs (goal 50).

## Commands

    make channel    # the main job: a wake and a 40 Hz test signal at typical; prints the gain, writes doc/channel_out.png
    make test       # tcltest suites, the layout rule check, then `signoff run` on each configuration in signoff/

Both first run `.ci/install`, the same install step as CI. It installs the Debian packages that the build uses (Tcl with tcllib, make, g++, zlib, git, Python with venv, Perl and gnuplot-nox), checks the tools that no package manager serves (ngspice, xschem, Verilator, Magic, OpenVAF, Icarus, Yosys, OpenROAD with ORFS in `$FLOW_HOME`, signoff) and the kit in `$PDK_ROOT`, and puts KLayout's Python module in `.venv` if `$PYTHON_EXE` lacks it. It needs root or sudo for the packages.

Other targets: `make netlist` (leaf netlists from xschem into `build/netlist`), `make cosim` (the Verilator model through `ngspice vlnggen`), `make model` (the Verilog-A model through OpenVAF), `make layout` (the amplifier's GDS from its Magic script), `make rules` (the project's LU.b, NW.b1, wide-metal spacing and centroid checks and the kit's antenna deck on it), `make layout-png` (its picture), `make typed` (the typed-out schematics again, for the rebuilt check), `make seq` (the sequencer's self-checking bench, reset test and clock gate test), `make flow` (the sequencer through OpenROAD), `make seq-netlist` (the same, and its routed netlist as a SPICE subcircuit), `make records` (the model fitted at every corner and the long records, written to `doc/records.md`, about 10 minutes), `make plots` (the datasheet's curves at every corner), `make crossings` (every block's bench at the crossings of the ranges, written to `doc/crossings.md`, outside CI), `make bench BENCH=wake CORNER=ss_cold` (one bench at one corner), `make char DECK=char/pseudo_r.sp CORNER=ff_hot` (one characterisation deck), `make clean`. CI runs `.ci/run`, which runs the install step, builds everything from source and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs every bench of `signoff/salta.toml` at tt, ss_cold and ff_hot, with fixed-seed mismatch runs for CMRR, the release step, the droop and the power, and holds each figure to the specification's limits in `signoff/salta.limits.toml`, a locked copy. The `model` bench fits the Verilog-A model at each corner and runs it against the transistors. The logic benches (`seq_tb`, `seq_reset`, `seq_flow`) run once, because no analog corner bears on them. The `powerdown` bench runs the routed sequencer on the kit's cells at every corner. Only a run whose last line is SIGNOFF PASS is signed off.

`signoff/salta_amp.toml` judges the drawn amplifier alone: DRC, LVS, extraction, its phase margin and a planted layout fault.

CI time on this machine: 2391 s (40 minutes) for `.ci/run` on a clean clone with an empty HOME (commit 516e574, 8 cores; 2080 s on a55509a), over the specification's aim of 30 minutes. Most of it is the mismatch runs of the frozen-noise wake, wake, power, droop and CMRR benches on the extracted amplifier, the model bench at three corners, the `powerdown` bench with the routed sequencer on transistors, and the planted faults, one of which runs the `powerdown` bench again. After that run the `powerdown` bench's channel deck was cut from 1000 µs to 400 µs, which took the bench from about 4 to about 2 minutes at each corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | schematics and symbols, and the scripts that typed out the regular ones |
| `layout/` | the amplifier's Magic layout script and its marker-layer step |
| `netlist/` | the hand-written channel top |
| `model/` | the Verilog-A channel model, its top netlist and the model bench's block decks |
| `flow/` | the sequencer's ORFS configuration and constraints |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | ngspice decks of the signoff benches |
| `char/` | characterisation decks: device facts and block checks |
| `scripts/` | Tcl: netlisting, characterisation runner, waveform measurements, model fit, records, sequencer benches and flow, plots; gnuplot scripts in `scripts/plots/` |
| `tests/` | tcltest suites; `tests/cases/` holds inputs written here |
| `signoff/` | signoff configuration, locked limits, pending list |
| `doc/` | datasheet, design review table, failure notes, plots |
