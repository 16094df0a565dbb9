# sicflicker

sicflicker is a three-op-amp instrumentation amplifier for strain- and pressure-bridge inputs, on
SKY130 at 1.8 V: a fixed gain of 100 V/V, an input common mode of 0.4 to 0.65 V, ±5 mV full
scale, 5 µVrms of input noise from 0.1 Hz to 1 kHz, and a 6-bit offset trim whose bits are pins.
Its input pairs and their loads are sized for 1/f noise and Pelgrom offset together, from flicker
coefficients that the project's own Python code extracts from ngspice `.noise` on single kit
devices.

The whole amplifier is at transistor level. The input stage (A1, A2 and their gain network) is
drawn in Magic, and its extracted layout is what the sign-off simulates. The other blocks are
schematics. A Verilog-A model of the whole amplifier, compiled by OpenVAF, takes its parameters
from block simulations at each corner and carries the records too long for CI. The trim bits are
pins and nothing in the IP is clocked, so there is no logic, no OpenROAD flow and no logic fault.
doc/datasheet.rst is the user's guide and datasheet.

## Block diagram

```
                                    +--- R4b (16 u) --- REF (0.9 V)
 INP --(+)A1--+-------- R3b (4 u) --+
        (-)   |                     +--(+)
         +----+ R2a (6 u) || Cfa        A3 --+---- OUT (10 pF)
         FB1                        +--(-)   |
         Rg (2 u in parallel)       |        |
         FB2                        +--- R4a (16 u) ---+
         +----+ R2b (6 u) || Cfb    |
        (-)   |                     |
 INN --(+)A2--+-------- R3a (4 u) --+

 bias --> A1, A2, A3, trim_dac, twin trim_dac     TRIM[5:0] --> trim_dac --> A1 first-stage load
```

OUT − REF = (1 + 2 R2/Rg)(R4/R3)(INP − INN) = 25 × 4 × (INP − INN). u is one res_high_po_2p85
unit (W 2.85 µm, L 143 µm, about 16.4 kΩ), a width that the kit's layout generator draws, so every
ratio is a ratio of counts.

| Cell | View | What it is |
|---|---|---|
| bias | xschem | beta multiplier (nfet_01v8 1:4, res_high_po), latch start-up that turns off once the loop conducts, five nfet current sinks |
| opamp_in | xschem, Magic | A1 and A2: two-stage Miller amplifier, pfet_01v8_lvt input pair 475/6 in its own n-well at VDD, degenerated and cascoded nfet_01v8_lvt mirror, cascoded 40 µA tail |
| opamp_out | xschem | A3: the same topology, 160/4 pair, 60 µA second stage for R4 and 10 pF |
| gain_network | xschem, Magic | R2a, Rg, R2b from res_high_po units with dummies, MiM capacitor across each R2 |
| diff_network | xschem | R3a, R4a, R3b, R4b from 40 units with dummies |
| trim_dac | xschem | complementary R-2R ladders from REF set the gate difference of an auxiliary pfet_01v8_lvt pair that steers current into A1's first-stage load; code 32 gives zero correction |
| input_stage | SPICE, Magic | A1, A2 and the gain network |
| ina | SPICE | the top: pins VDD, VSS, INP, INN, REF, OUT, TRIM0 to TRIM5 |

The trim correction is a voltage across an auxiliary pair of A1's own device and current density,
so it is referred to the input by a ratio of two gm's that track over temperature, not by a bias
current over gm1. The auxiliary pair's gates sit at A1's own input (the trim cell's VCM pin) and
its tail copies A1's at a tenth, so the correction keeps its size over the input common mode and a
trimmed part keeps its CMRR. A twin trim_dac held at code 32 loads A2 in the same way. Each trim
cell draws 0.26, 0.32 and -0.09 µA from its input at tt, ss and ff, the same at INP and INN
(the model bench's transistor run at zero input, in the CI run below).

## Results

The figures below come from the CI run of 2026-12-25 at commit 4737c3c (`make check` on a clean
clone with an empty HOME, 11 min 47 s),
build/signoff/sicflicker/report.json and build/signoff/input_stage/report.json. In every row of
signoff/sicflicker.toml the input stage is its extracted layout (opamp_in and gain_network drawn
in Magic, extracted with capacitance) and bias, opamp_out, diff_network and trim_dac are
schematics with junction areas and estimated wire loads. signoff's row lines call that mixed
netlist "schematic", because four cells are. Nominal rows are one run at each corner, sampled
rows 30 fixed-seed mismatch samples at each corner. Corners: tt_027C_1v80 (vcm 0.6 V),
ss_n40C_1v70 (vcm 0.65 V), ff_125C_1v90 (vcm 0.4 V).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Gain in transient, typical (function_tt) | 99 to 101 V/V | 99.62 | | | met |
| Gain in transient, vcm 0.4 and 0.65 V (function) | 99 to 101 V/V | 99.61 to 99.62 | 99.57 to 99.58 | 99.65 to 99.71 | met |
| Input noise, 0.1 Hz to 1 kHz (noise) | ≤ 5 µVrms | 1.55 | 1.42 | 1.69 | met (stretch 3 µVrms met) |
| Offset before trim, 3σ of 30 samples (offset) | ±2 mV | −1.37 / 1.39 | −1.36 / 1.40 | −1.41 / 1.37 | met |
| Residual after a 27 °C trim, 30 samples (offset_trimmed) | ±300 µV | | | | worst 50.2 µV, met (stretch ±150 µV met) |
| Same code held at −40 °C (own row offset_trimmed_cold) | ±300 µV | | | | worst 79.8 µV, met |
| Same code held at 125 °C (own row offset_trimmed_hot) | ±300 µV | | | | worst −102.9 µV, met |
| Gain error, 30 samples (gain_error) | ±1 % | | | | −0.61 to −0.12 %, met |
| −3 dB bandwidth into 10 pF (bandwidth) | ≥ 10 kHz | 65.0 | 51.9 | 85.0 | met |
| CMRR at DC at the trimmed code, 30 samples (cmrr) | ≥ 76 dB | ≥ 88.2 | ≥ 85.1 | ≥ 81.4 | met |
| Trim correction's change over the common mode, 30 samples (own row cmrr_trim_term) | ±15 µV | | | | worst −1.7 µV, met |
| The same at codes 0 and 63 (own row cmrr_trim_term_ends) | ±15 µV | −6.9 | −10.9 | 4.0 | met |
| Supply current (supply_current) | ≤ 300 µA at tt | 270.9 | | | met |
| Phase margin A1, A2 (lower of single and common-mode break) | ≥ 55° | 74.3 | 75.6 | 72.6 | met |
| Phase margin A3 | ≥ 55° | 66.0 | 68.9 | 60.9 | met |
| Bias settling after a 10 µs ramp (startup) | ≤ 20 µs | 0 | 0 | 0 | met |
| Model gain against transistors, same corner (model_gain) | ±0.2 % | 0.005 | 0.006 | −0.004 | met |
| Model's own gain error (own row model_gain_error) | ±1 % | −0.38 | −0.42 | −0.30 | met |

The drawn blocks, from signoff/input_stage.toml in the same run (extracted layout; SIGNOFF PASS):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | zero errors | 0 in opamp_in, gain_network and input_stage | | |
| LVS | match | match in all three | | |
| opamp_in open-loop gain at 1 Hz, 80 kΩ and 7 pF (opamp_in_gain) | ≥ 76 dB | 82.5 | 83.9 | 78.7 |
| Gain network ratio 1 + (R2a + R2b)/Rg, 30 samples (gain_network_ratio) | 24.9 to 25.1 | 24.965 to 25.043 over the three corners | | |
| Input stage differential gain (input_stage_gain) | 24.75 to 25.25 V/V | 24.92 | 24.93 | 24.87 |
| Area | | input_stage 115 532 µm² (631.3 × 183.0 µm), of which opamp_in 49 959 µm² each and gain_network 10 287 µm² | | |

![Drawn input stage](doc/input_stage.png)

The design review compares the extracted input stage with its schematic at each corner. Noise,
bandwidth and margins move by 5 % or less, and the offset sigma's change lies within the scatter
of a 30-sample estimate.

## Flicker-noise-aware sizing

`make flicker` runs the flicker package: ngspice `.noise` on single pfet_01v8, nfet_01v8,
pfet_01v8_lvt and nfet_01v8_lvt devices over bias, in saturation and in triode, at 125 °C on the
tt models. It fits the flicker part of each drain-current spectrum for its value at 1 Hz and its
exponent EF, then log S_id against log Id for AF and Kf of each device and region, as the thesis
Flicker noise in MOS transistors does (section 5.3 and appendix C). The sizing step turns Kf, AF,
EF, the kit's mismatch coefficients and the architecture's noise and offset budgets into the
minimum W·L and the L of the input and load devices, and prints the table that
doc/flicker_table.rst keeps. The opamp_in schematic cites those sizes, and a test holds it to them.

## Use

Two commands do all the set-up on a fresh machine with the kit in $PDK_ROOT, ngspice, OpenVAF,
xschem, Magic, Netgen, KLayout and signoff on the PATH:

    make sim      # the whole amplifier at typical, every bench, its figures printed
    make check    # what CI runs: netlists, layouts, flicker tables, tests, signoff run, the open items

`make test` is the test command (Python unit tests of the product code and of the compiled model).
`make model` compiles model/ina.va into build/model/ina.osdi with OpenVAF. `make layout` draws
opamp_in, gain_network and input_stage in batch Magic from layout/*.tcl into build/layout/ (GDS is
never committed), and `make picture` renders doc/input_stage.png from the built GDS with KLayout.
`make crossings` runs each block's shortest bench and the whole circuit's function, loop, headroom
and cmrr benches at the four crossings that the specification's ranges allow, on the
schematics; the design review records its figures. `make blocks` runs each
leaf cell on its own block benches (`make blocks CORNER=ss_n40C_1v70`), and `make headroom` the
headroom window at the two crossings of the architecture. The bench cmstep steps the input common
mode of the whole circuit and prints the overshoot and any swing back of A1's and A2's output
common mode. `make plots` redraws the datasheet's curves from fresh bench runs.

## Behavioural model and long records

model/ina.va writes the amplifier's own equations: A1 and A2 as their input error against output
swing (a cubic from five levels), a common-mode coefficient and an integrator at their unity-gain
frequency, around R2, Rg, Cf and the input pairs' capacitance at FB, then A3 around the four
resistors of the difference network. The trim enters A1's input error through per-bit weights
and the auxiliary pair's compression. White and 1/f noise (white_noise and flicker_noise, with the
fitted exponent), the supply current and the input and REF currents complete it. The model bench
(bench/model.py, a command bench of signoff/sicflicker.toml) fits these at each corner from block
decks that simulate the networks, each amplifier on its real load, A1 at all 64 trim codes and the
noise of the input stage and of A3's stage, through signoff's header and netlist, so the input
stage is extracted there too. model/parameters.py is the extraction, with its tests in
tests/test_model_parameters.py. The bench then simulates the model and the whole circuit in the
benches' fixture and prints model.gain_delta_pct for the row model_gain, with the model's and the
transistors' noise and bandwidth beside it.

The records too long for CI run on the model, as make targets whose logs and results go to
build/records/ and into the datasheet, failures too. Each target makes the model cards first
(the model bench at the three corners with `-j 3`). The wall times are from the run of
`make records` at commit 5aefa02 on this machine, with `make plots` running beside it:

| Target | Record | Wall time |
|---|---|---|
| `make records-linearity` | worst deviation from the best straight line over ±5 mV, 101 points a corner, checked against 11 points on the transistors at tt | 24 s |
| `make records-noise` | 0.1 Hz to 10 Hz peak to peak from a seeded 360 s record with the model's fitted spectrum, over 10 s windows | 102 s |
| `make records-trim` | the correction at all 64 codes and the worst residual after the best code | 1 s |
| `make records` | all three and their tests | 3 min, with 56 s for the cards |

## Sign-off

The project needs the sign-off command `signoff`, which the machine provides; the project writes
none of its checks. `signoff run signoff/sicflicker.toml` holds every figure to the specification's
locked limits over the corners and mismatch samples, with opamp_in and gain_network simulated
from their extracted layout. `signoff run signoff/input_stage.toml` judges the drawn blocks: DRC in
both decks, LVS, and a row on each block alone (opamp_in's open-loop gain, the gain network's
ratio, the input stage's differential gain of 25). It also plants a layout fault that LVS must
catch. signoff/sicflicker.toml plants three faults: a swapped slope sign in the flicker fit, which a
unit test must catch, three of A3's six Miller units shorted, which pm_a3 must catch, and one of
R3b's four units left hanging, which moves the model's difference-network ratio and must fail the
own row model_gain_error. Its last line is its verdict, and only
SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which CI
prints. In the CI run above both configurations ended SIGNOFF PASS: input_stage with DRC, LVS,
extraction, 4 of 4 rows and its layout fault, sicflicker with 19 of 19 rows and its three faults.

## Documents

- doc/design_review.rst: the review of the architecture and of its second reading, each finding
  with its fix and the run that covers it, the crossings, and the drawn input stage against its
  schematic.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/datasheet.rst: the datasheet and user's guide (pins, use, electrical characteristics, curves,
  the model, the long records, the move from 5 V LOCOS, area).
- doc/flicker_table.rst: the Kf, AF and EF table and the sizing table, written by `make flicker`.
- doc/noise_density.png, doc/gain_response.png, doc/offset_histogram.png, doc/trim_transfer.png:
  the datasheet's curves, written by `make plots` (doc/plots.py) from the benches' own output.
- doc/input_stage.png: the drawn input stage (A1, the gain network, A2 flipped), written by
  `make picture`.
