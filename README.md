# Fritone

Fritone is a SKY130 hard macro that listens to the baseband of an envelope
detector in a wearable patch and raises a wake flag when a 500 kHz subcarrier is
present. The differential input is turned into current by a degenerated PMOS
transconductor and filtered by a differential current-mode MOSFET-C band-pass
biquad built on the Ford-Girling parallel C-D simulator, with no op-amp. The
difference of the two band-pass copy currents is servoed, amplified, band
limited, full-wave rectified in current mode and integrated against a mirrored
threshold current.
A hysteretic comparator and a small sequencer, which blanks the flag until the
second rising edge of the 32.768 kHz clock after enable, drive WAKE. Every
analog block is a hand-written SPICE subcircuit on the kit's 1.8 V devices.

## 1 Block diagram

```
          ┌────────────┐  TP,TN  ┌────────────────┐  BPP,BPN  ┌──────────────────────────┐  VINT  ┌─────────┐  CMP  ┌─────────┐
INP,INN ─►│ fritone_gm ├────────►│ fritone_biquad ├──────────►│ fritone_rect             ├───────►│ fritone ├──────►│ fritone ├─► WAKE
          │ 18 uS/side │         │ C-D band-pass  │  copies   │ servo, gain 5, band      │        │ _cmp    │       │ _seq    │
          └────────────┘         │ (drawn)        │           │ limit, class-AB rect.,   │◄─READY─┴─────────┘◄──────┤         │
                                 └────────────────┘           │ I_th, C_int              │              VALID ─────►│         │
                                                              └──────────────────────────┘                 EN,CLK32K►└─────────┘
IREF (PTAT) ─► fritone_bias: 100 nA to each block, VTRIP, bias-valid level, EN power-down
```

The sequencer's two flip-flops stay cleared unless EN and the bias-valid level
of fritone_bias are both high, so a supply ramp with EN already high cannot
raise READY before the channel is biased.

## 2 Results

The table below is from the last full run before the Gm was drawn and the
core redrawn. Since then the core's halves are mirror images, C1 is 1.0 pF,
the Gm is extracted in every whole-channel bench, the rectifier's servo
range is about twice as wide, and the second harmonic row is judged at the
copy difference over 40 samples. The rows that moved were run again with
`signoff sim` at commit cec9436 (Gm and core extracted): threshold of 40
samples 2.716 to 3.692 mV, threshold_sigma 0.064 (the stretch
goal of 0.06 is now missed), idle_rect 0.083 to 0.235, noise_wakes 0 at tt.
The datasheet and the design review carry the other figures of the new
drawing with their runs. The CI run of that commit is the full run of the
new state.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the channel's
characteristics, curves and records. The table below lists every row of the
sign-off configuration from `make check` at commit 923fd8e on 2026-12-24
(signoff 1.6c), which ended SIGNOFF PASS for both configurations. The
threshold_window row alone comes from `make check` at commit d500e5b on
2026-12-25, with the Gm and core extracted. Both runs are at the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). In every
whole-channel bench the biquad core is the Magic extraction of its
layout, and the other blocks are schematics with estimated wire loads.
signoff's own table labels these rows "met on the schematic", which is its
word for transistor-level figures in a configuration of kind models; the
run's netlists show the extracted core. The rows below the flow rows are the
project's own. Noise figures are estimates from .noise, because ngspice's
devices make no noise in a transient.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| wake_typical: 5 mV burst to WAKE, channel settled after enable (us) | at most 40 | 24.8 | | | extracted core | met |
| wake_corners: 6 mV burst to WAKE (us) | at most 60 | 19.0 | 22.3 | 17.3 | extracted core | met |
| reject_150k: wakes on a 4 mV tone at 150 kHz | 0 | 0 | 0 | 0 | extracted core | met |
| reject_1m5: wakes on a 4 mV tone at 1.5 MHz | 0 | 0 | 0 | 0 | extracted core | met |
| f0: band-pass centre frequency (kHz) | 400 to 625 | 486.4 | 425.9 | 557.1 | extracted core | met |
| q: band-pass pole Q | 1.1 to 2.0 | 1.327 | 1.354 | 1.294 | extracted core | met |
| stability: least phase margin (deg) | at least 45 | 57.0 | 48.3 | 67.7 | extracted core | met |
| threshold_sigma: sigma over mean, 40 samples | at most 0.12 | 0.059 | | | extracted core | met |
| threshold_sigma_stretch | at most 0.06 | 0.059 | | | extracted core | met (stretch) |
| hd2_stretch: second harmonic rejection, worse copy in this run, now the copy difference over 40 samples (dB) | at least 40 | 14.1 | | | extracted core | missed (stretch) |
| listen_power (uW) | at most 35 | 22.25 | | | extracted core | met |
| power_down: supply current, EN low and IREF off (nA) | at most 100 | 2.4 | 1.9 | 5.3 | extracted core | met |
| enable_to_valid (us) | at most 100 | 78.8 | 82.6 | 77.3 | extracted core | met |
| startup: loops away from their operating point | 0 | 0 | 0 | 0 | extracted core | met |
| spurious_flags, supply ramps included | 0 | 0 | 0 | 0 | extracted core | met |
| model_f0: model f0 against the transistors (%) | at most 5 | 2.26 | 2.03 | 2.56 | model and extracted core | met |
| logic_bench: failures, RTL and gates | 0 | 0 | | | Icarus | met |
| logic_reset: outputs unknown after the clear, RTL and gates | 0 | 0 | | | Icarus | met |
| setup_slow, hold_slow: slacks at ss, -40 C, 1.60 V (ns) | at least 0 | 96.37, 1.369 | | | routed sequencer | met |
| setup_fast, hold_fast: slacks at ff, -40 C, 1.95 V (ns) | at least 0 | 98.92, 0.296 | | | routed sequencer | met |
| route_violations: routing and antenna violations | 0 | 0 | | | routed sequencer | met |
| headroom: least Vds - Vdsat (mV) | at least 100 | 166.5 | 163.6 | 145.3 | extracted core | met |
| headroom_ff_low: same at ff, 1.62 V, 70 C (mV) | at least 100 | | | 117.9 | extracted core | met |
| follower_vds: least Vds of M1 (mV) | at least 200 | 278.3 | 266.4 | 297.9 | extracted core | met |
| follower_vds_ff_low: same at ff, 1.62 V, 70 C (mV) | at least 200 | | | 297.4 | extracted core | met |
| f0_ss_hot, f0_ff_cold: f0 at the crossings (kHz) | 400 to 625 | | 435.2 | 548.8 | extracted core | met |
| q_ss_hot, q_ff_cold: Q at the crossings | 1.1 to 2.0 | | 1.345 | 1.302 | extracted core | met |
| threshold_window: threshold, nominal devices (mV) | 2.2 to 3.8 | 3.144 | 3.265 | 3.325 | extracted core and Gm | met |
| threshold_window_samples: 40 samples (mV) | 2.2 to 3.8 | 2.67 to 3.53 | | | extracted core | met |
| idle_rect: idle rectified current over I_th, 40 samples | at most 0.25 | 0.089 to 0.141 | | | extracted core | met |
| model_f0_window: model centre frequency (kHz) | 400 to 625 | 497.2 | 434.4 | 571.1 | model | met |
| model_threshold_window: model threshold (mV) | 2.2 to 3.8 | 3.076 | 3.208 | 3.259 | model | met |
| idle_noise: rectified noise over I_th, an estimate | at most 0.25 | 0.060 | 0.010 | 0.168 | extracted core | met |
| noise_wakes: WAKE pulses in 335 us of noisy idle, an estimate | 0 | 0 | 0 | 0 | extracted core | met |

The configuration plants three faults, and the faults check passed in the
same run: the servo pair's drains swapped (caught by threshold_window), C2's
side drawn as 32.2 um for 23.2 um in the core's layout script (caught by
model_f0_window, with C2 fitted near twice C1 by the model bench), and EN
ORed with the bias-valid level in the sequencer's clear (caught by
logic_bench). The drawn core's configuration plants a fourth (Section 3).

The sequencer's figures come from command benches with no corner. The logic
bench runs a self-checking testbench and a reset test in Icarus, each on the
RTL and on a gate netlist that it synthesises itself with `syn/synth.tcl`.
The flow bench runs `flow/run.sh`, the kit's stock OpenROAD flow on sky130hd
with the slow and fast Liberty files, then times the routed block with its
extracted parasitics in one OpenROAD session for each corner, with a 5%
derate. The setup figures are set by the 100 ns bounds on the asynchronous
paths from cmp and to the outputs, because the only register-to-register
path has a whole clock period.

The rows not met are the two stretch goals, which gate nothing: the second
harmonic at the copy difference (least 34.3 dB of 40 samples in `make check`
at 623b085, whose core and draws match the current ones) and the threshold
sigma (0.064). They stand in `signoff/pending` with the undrawn rectifier.
The records too long for CI (band-pass
curves, wake latency against amplitude, the threshold and Q of 40 samples,
no-input wakes of 40 samples, the second harmonic against amplitude, and the
interferer map and blocker cases on the Verilog-A model) are make targets
described in `doc/records.rst`. The block benches were also run at the
crossings of the ranges, outside CI (`make crossings`), with the results in
`doc/crossings.rst`. Design failures met on the way, with their causes and
fixes, are in `doc/notes/`. The review of the plan and the test that covers
each finding are in `doc/design_review.rst`.

## 3 Drawn blocks

Two blocks are drawn, each by its own gdstk script in `layout/` (`make gds`,
part of `make build`), which shares only the device and row drawing of
`layout/devices.py`. Each script's device table must follow its netlist in
`spice/`. The biquad core's halves are mirror images about its vertical
axis: M2 and its copy units of each half share two diagonally placed
isolated p-wells, M3 is a common-centroid row with dummies, and IB, the gate
line of both halves' feeds, leaves the cell on the axis so that it couples
equally into the two halves. The transconductor's input pair is one
common-centroid row with dummies at both ends, its tails are interleaved
beside it, and the degeneration resistor lies between dummy stripes. Every
whole-channel bench simulates the Magic extractions of both blocks. The
rectifier path is not drawn yet (see `signoff/pending` and the design notes
on the rectifier's stack and servo margin). `make layout-png` redraws the
plots below.

![fritone_biquad layout](doc/fritone_biquad_layout.png)

![fritone_gm layout](doc/fritone_gm_layout.png)

Each drawn block has its own configuration of kind analog,
`signoff/fritone_biquad.toml` and `signoff/fritone_gm.toml`, and both end
SIGNOFF PASS. The figures below come from `make check` at commit 623b085,
whose block configurations are unchanged since, all from the extracted
block driven and loaded as in the channel.

| Check or row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| fritone_biquad drc, lvs | no error, match | | | | met |
| fritone_biquad area (um2), 130.1 um by 57.0 um | | 7413 | | | |
| core_f0: centre frequency (kHz) | 400 to 625 | 498.2 | 436.3 | 570.6 | met |
| core_q: pole Q | 1.1 to 2.0 | 1.300 | 1.329 | 1.266 | met |
| copy_balance: half p's copy gain over half n's at 500 kHz | 0.98 to 1.02 | 0.991 to 0.994 | | | met |
| faults: p-well tap on the wrong half's m | caught by lvs | | | | met |
| fritone_gm drc, lvs | no error, match | | | | met |
| fritone_gm area (um2), 86.9 um by 62.9 um | | 5470 | | | |
| gm_side: transconductance per side (uS) | 16.2 to 20.5 | 17.87 | 16.48 | 20.13 | met |

## 4 Getting started

Two commands cover normal use:

```
make demo     # simulates a 5 mV burst at tt and writes doc/wake_5mv.png
make check    # builds everything, runs signoff on each configuration, runs pytest, prints signoff/pending
```

One bench at one corner is `make bench BENCH=wake_6mv CORNER=ss_cold`, which
calls `signoff sim signoff/fritone.toml BENCH --corner CORNER`. `make logic`
runs the sequencer's Icarus benches, and `make flow` runs its OpenROAD flow
into `build/flow` (about a minute on two threads).

The datasheet's curves come from records outside CI: `make records` runs the
transistor records, `make records-model` the interferer and blocker sweeps on
the model, and `make plots` redraws their figures. The records, their run
times and their results are in `doc/records.rst`, and the CSV files in
`doc/records/`.

## 5 Tools

The project needs the tools below. `.ci/run` installs the Python packages from
`requirements.txt` and the Debian packages it uses; the rest come with the
machine.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | every simulation, with the kit's models |
| Yosys | synthesis of the sequencer to sky130_fd_sc_hd |
| Icarus Verilog 13 | the sequencer's testbench and reset test |
| OpenROAD and its flow scripts (`$FLOW_HOME`) | place and route of the sequencer, and its timing at each corner |
| OpenVAF | compiles the Verilog-A model into `build/models/fritone.osdi` (`make model`, part of `make build`), which every simulation loads |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models and standard cells |
| Python 3 with numpy, matplotlib and pytest | measurement code, gm/ID sweeps, plots and tests |
| gdstk | the layout of the biquad core |
| Magic, netgen and KLayout | DRC, extraction and LVS of the drawn core (run by signoff), and its plot |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
The pending list holds the two stretch goals, which gate nothing, and the
rectifier's drawing.

## 6 Files

The repository is laid out as below.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit for each block, `fritone.spice` the channel, `fritone_seq.spice` generated from the RTL |
| `rtl/`, `syn/` | the sequencer in SystemVerilog and its Yosys script |
| `flow/` | the sequencer's flow script, its settings, constraints and per-corner timing script |
| `models/` | the channel's Verilog-A model, described in `doc/model.rst` |
| `benches/` | ngspice decks of the sign-off rows and the block benches, and in `benches/logic/` the sequencer's SystemVerilog benches |
| `fritone/` | measurement code that the benches call |
| `scripts/` | gm/ID sweep, netlist converter for the sequencer, demo and layout plots |
| `layout/` | one gdstk script for each drawn cell, and the device and row drawing that they share |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design review, records, design notes and plots; `doc/records/` holds the committed records |
