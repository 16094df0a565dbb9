# sicflicker

sicflicker is a three-op-amp instrumentation amplifier for strain- and pressure-bridge inputs, on
SKY130 at 1.8 V: a fixed gain of 100 V/V, an input common mode of 0.4 to 0.65 V, ±5 mV full
scale, 5 µVrms of input noise from 0.1 Hz to 1 kHz, and a 6-bit offset trim whose bits are pins.
Its input pairs and their loads are sized for 1/f noise and Pelgrom offset together, from flicker
coefficients that the project's own Python code extracts from ngspice `.noise` on single kit
devices.

The whole amplifier is at transistor level and drawn in Magic as one macro, ina, with its pins on
the boundary and a LEF abstract for integration. Every cell is simulated from its extracted layout.
A Verilog-A model of the whole amplifier, compiled by OpenVAF, takes its parameters from block
simulations at each corner and carries the records too long for CI. The trim bits are pins and
nothing in the IP is clocked yet, so there is no logic, no OpenROAD flow and no logic fault; the
chopper mode of the specification's later work, with its clock logic, is not built and stands in
signoff/pending. doc/datasheet.rst is the user's guide and datasheet.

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
| bias | xschem, Magic | beta multiplier (nfet_01v8 1:4, res_high_po), latch start-up that turns off once the loop conducts, five nfet current sinks |
| opamp_in | xschem, Magic | A1 and A2: two-stage Miller amplifier, pfet_01v8_lvt input pair 475/6 in its own n-well at VDD, degenerated and cascoded nfet_01v8_lvt mirror, cascoded 40 µA tail |
| opamp_out | xschem, Magic | A3: the same topology, 160/4 pair, 60 µA second stage for R4 and 10 pF |
| gain_network | xschem, Magic | R2a, Rg, R2b from res_high_po units with dummies, MiM capacitor across each R2 |
| diff_network | xschem, Magic | R3a, R4a, R3b, R4b from 40 units with dummies |
| trim_dac | xschem, Magic | complementary R-2R ladders from REF set the gate difference of an auxiliary pfet_01v8_lvt pair that steers current into A1's first-stage load; code 32 gives zero correction |
| input_stage | SPICE, Magic | A1, A2 and the gain network |
| ina | SPICE, Magic | the macro: pins VDD, VSS, INP, INN, REF, OUT, TRIM0 to TRIM5 |

The trim correction is a voltage across an auxiliary pair of A1's own device and current density,
so it is referred to the input by a ratio of two gm's that track over temperature, not by a bias
current over gm1. The auxiliary pair's gates sit at A1's own input (the trim cell's VCM pin) and
its tail copies A1's at a tenth, so the correction keeps its size over the input common mode and a
trimmed part keeps its CMRR. A twin trim_dac held at code 32 loads A2 in the same way. Each trim
cell draws 0.26, 0.32 and -0.09 µA from its input at tt, ss and ff, the same at INP and INN
(the model bench's transistor run at zero input, in the run below).

## Results

The figures below come from `signoff run` of both configurations at commit da3111f on this
machine (reports build/signoff/sicflicker/report.json, 16 min 17 s, and build/signoff/ina/report.json,
6 min 12 s), the same checks that CI runs. In every row of signoff/sicflicker.toml every leaf cell
is its extracted layout (drawn in Magic, extracted with capacitance), and the two SPICE levels
above them, input_stage and ina, carry the extracted macro's top-level routes as estimated loads.
Nominal rows are one run at each corner, sampled rows 30 fixed-seed mismatch samples at each
corner. Corners: tt_027C_1v80 (vcm 0.6 V), ss_n40C_1v70 (vcm 0.65 V), ff_125C_1v90 (vcm 0.4 V).
Both configurations ended SIGNOFF OPEN: sicflicker with 26 rows met and every chopper-mode and
clock-logic row pending because that mode is not built, ina with every check passed but the area
goal, which is pending (see Area below).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Gain in transient, typical (function_tt) | 99 to 101 V/V | 99.62 | | | met |
| Gain in transient, vcm 0.4 and 0.65 V (function) | 99 to 101 V/V | 99.61 to 99.62 | 99.57 to 99.58 | 99.65 to 99.70 | met |
| Input noise, 0.1 Hz to 1 kHz (noise) | ≤ 5 µVrms | 1.55 | 1.42 | 1.69 | met (stretch 3 µVrms met) |
| Offset before trim, 3σ of 30 samples (offset) | ±2 mV | −1.35 / 1.15 | −1.30 / 1.13 | −1.42 / 1.18 | met |
| Residual after a 27 °C trim, 30 samples (offset_trimmed) | ±300 µV | | | | worst 49.4 µV, met (stretch ±150 µV met) |
| Same code held at −40 °C (own row offset_trimmed_cold) | ±300 µV | | | | worst −93.0 µV, met |
| Same code held at 125 °C (own row offset_trimmed_hot) | ±300 µV | | | | worst −116.2 µV, met |
| Gain error, 30 samples (gain_error) | ±1 % | | | | −0.58 to −0.14 %, met |
| −3 dB bandwidth into 10 pF (bandwidth) | ≥ 10 kHz | 65.1 | 52.2 | 85.1 | met |
| CMRR at DC at the trimmed code, 30 samples (cmrr) | ≥ 76 dB | ≥ 85.9 | ≥ 85.9 | ≥ 80.5 | met |
| Trim correction's change over the common mode, 30 samples (own row cmrr_trim_term) | ±15 µV | | | | worst −1.9 µV, met |
| The same at codes 0 and 63 (own row cmrr_trim_term_ends) | ±15 µV | −6.7 | −10.6 | 4.1 | met |
| Supply current (supply_current) | ≤ 300 µA at tt | 271.5 | | | met |
| Phase margin A1, A2 (lower of single and common-mode break) | ≥ 55° | 73.6 | 75.0 | 71.8 | met |
| Phase margin A3 | ≥ 55° | 65.0 | 67.9 | 60.3 | met |
| Bias settling after a 10 µs ramp, core node VR, within 1 % of its running level (startup) | ≤ 20 µs | 0 | 0.014 | 0 | met |
| Model gain against transistors, same corner (model_gain) | ±0.2 % | 0.005 | 0.006 | −0.004 | met |
| Model's own gain error (own row model_gain_error) | ±1 % | −0.38 | −0.42 | −0.30 | met |
| Model noise, 0.1 Hz to 1 kHz, against transistors (own row model_noise) | ±5 % | −0.56 | −0.54 | −0.64 | met |
| Model density at 0.1 Hz, at 1 kHz (own rows model_noise_density_low, _high) | ±10 % | −4.0, −3.4 | −4.1, −3.5 | −4.0, −3.3 | met |
| Model bandwidth against transistors (own row model_bandwidth) | ±5 % | −3.7 | −3.3 | −4.4 | met |
| Model offset at codes 10 and 50 against transistors (own rows model_offset_code10, _code50) | ±5 µV | 0.04, −0.23 | 0.03, −0.28 | −0.12, −0.15 | met |
| Model input current against transistors (own row model_input_current) | ±5 % | 0.08 | 0.08 | 0.10 | met |

The drawn blocks alone, from signoff/ina.toml in the same run (extracted layout):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | zero errors | 0 in all eight cells (opamp_in, gain_network, input_stage, opamp_out, diff_network, bias, trim_dac, ina) | | |
| LVS | match | match in all eight | | |
| LEF of ina | true of its layout | met | | |
| opamp_in open-loop gain at 1 Hz, 80 kΩ and 7 pF (opamp_in_gain) | ≥ 76 dB | 82.5 | 83.9 | 78.7 |
| Gain network ratio 1 + (R2a + R2b)/Rg, 30 samples (gain_network_ratio) | 24.9 to 25.1 | 24.965 to 25.043 over the three corners | | |
| Input stage differential gain (input_stage_gain) | 24.75 to 25.25 V/V | 24.92 | 24.93 | 24.87 |
| opamp_out open-loop gain at 1 Hz on the difference network and 10 pF (opamp_out_gain) | ≥ 80 dB | 90.2 | 91.4 | 87.0 |
| Difference network R4a/R3a − R4b/R3b, 3σ of 30 samples (diff_network_ratio) | ±0.35 % | −0.27 / 0.31 over the three corners | | |
| Bias sink current IB_A1 (bias_core, bias_core_tt at tt) | 3.1 to 8.2 µA (4.45 to 5.4 at tt) | 4.92 | 3.43 | 7.47 |
| Trim cell correction from code 32 to code 0, to code 63 (trim_dac_code0, _code63) | 3.0 to 4.8 mV | 3.17, 3.07 | 3.14, 3.05 | 3.22, 3.13 |
| Differential gain of the whole macro, its own extraction (ina_gain) | 99 to 101 V/V | 99.62 | | |
| Area of ina (goal) | ≤ 250 000 µm² | 367 458 µm² (805.8 × 456.0 µm), over the budget, pending | | |

![Drawn macro](doc/ina.png)

The design review compares every row of the whole macro extracted with the first release, in
which only the input stage was drawn. Every figure that is not sampled moves by 1.5 % or less. The
offset and trimmed-offset statistics move by up to 30 %, because the extracted cells draw
mismatch for each finger and the same seeds give other samples.

## Macro and pins

ina is 805.83 × 456.00 µm, with its origin at the lower-left corner. Its LEF abstract is written
by Magic to build/layout/ina.lef (`make build/layout/ina.lef`) and checked by signoff/ina.toml.

| Pin | Edge | Layer | Position (µm) |
|---|---|---|---|
| VDD | top | metal5 | full width, y 444.0 to 456.0 |
| VSS | bottom | metal5 | full width, y 0 to 12.0 |
| INP | left | metal3 | y 236.5 to 237.5, VSS lines on metal3 at y 235 and 241 beside INP and INN |
| INN | left | metal3 | y 238.5 to 239.5 |
| OUT | right | metal3 | y 165.5 to 166.5 |
| REF | right | metal3 | y 168.5 to 169.5 |
| TRIM0 to TRIM5 | bottom | metal3 | 1 µm wide, left edges at x 19.725, 29.685, 39.645, 49.605, 59.565, 69.525 |

The input stage and the difference network run along the top, the two trim cells sit under A1
and toward A2 with their ladders on the REF line, and A3 stands on the bias under the difference
network. The space between the trim cells (x 204 to 290, y 12 to 216) is kept for the chopper
clock logic. The cells alone take 281 200 µm², more than the architecture's 250 000 µm² budget, so
the area goal stays open in signoff/pending.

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
every cell and the macro ina in batch Magic from layout/*.tcl into build/layout/ (GDS is never
committed), and `make picture` renders doc/input_stage.png and doc/ina.png from the built GDS with
KLayout.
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
noise of the input stage and of A3's stage, through signoff's header and netlist, so every cell
is extracted there too. The noise is a white floor read above 10 kHz and one power law fitted over
the whole band, 0.1 Hz to 1 kHz. model/parameters.py is the extraction, with its tests in
tests/test_model_parameters.py. The bench then simulates the model and the whole circuit in the
benches' fixture and prints the model's gain, noise over the band and at its ends, bandwidth,
offset at trim codes 10 and 50 and input current against the transistors', for the row model_gain
and the own rows beside it.

The records too long for CI run on the model, as make targets whose logs and results go to
build/records/ and into the datasheet, failures too. Each target makes the model cards first
(the model bench at the three corners with `-j 3`). The wall times are from the run of
`make records` at commit 62dc905 on this machine, with the leaf cells as at da3111f:

| Target | Record | Wall time |
|---|---|---|
| `make records-linearity` | worst deviation from the best straight line over ±5 mV, 101 points a corner, checked against 11 points on the transistors at tt | 38 s |
| `make records-noise` | 0.1 Hz to 10 Hz peak to peak from 20 seeded records of 350 to 370 s with the model's fitted spectrum, over 10 s windows, four transients at a time | 7 min 45 s |
| `make records-trim` | the correction at all 64 codes and the worst residual after the best code; fails on a transfer that turns back or a step outside 50 to 150 µV | 1 s |
| `make records` | all three and their tests | 10 min 15 s, with 110 s for the cards |

## Sign-off

The project needs the sign-off command `signoff`, which the machine provides; the project writes
none of its checks. `signoff run signoff/sicflicker.toml` holds every figure to the specification's
locked limits over the corners and mismatch samples, with every leaf cell simulated from its
extracted layout. `signoff run signoff/ina.toml` judges the drawn cells and the macro: DRC in both
decks, LVS, the LEF of ina, a row on each block alone and one on ina alone, and the area goal. It
also plants a layout fault that LVS must catch. signoff/sicflicker.toml plants five faults: a
swapped slope sign in the flicker fit, which a unit test must catch; MS's gate on Y in the bias
layout, which disables the start-up latch and must fail startup; three of A3's Miller top plates
left without their tab, which must fail pm_a3; IN1 dropped onto two of R3b's units in the
difference network's layout, which moves the model's ratio and must fail the own row
model_gain_error; and TRIM0 and TRIM1 swapped in the model, which must fail model_offset_code10.
Its last line is its verdict, and only SIGNOFF PASS is signed off. What is not met or not built
yet stands in signoff/pending, which CI prints: the chopper mode and its clock logic, and the
macro's area. In the run above both configurations ended SIGNOFF OPEN, every other check passed
and all six faults were caught.

## Documents

- doc/design_review.rst: the review of the architecture, of its second reading and of the first
  release, each finding with its fix and the run that covers it, the crossings, the drawn input
  stage against its schematic, and the whole macro against the first release.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/datasheet.rst: the datasheet and user's guide (pins, use, electrical characteristics, curves,
  the model, the long records, the move from 5 V LOCOS, the macro, its pins and area).
- doc/flicker_table.rst: the Kf, AF and EF table and the sizing table, written by `make flicker`.
- doc/noise_density.png, doc/gain_response.png, doc/offset_histogram.png, doc/trim_transfer.png:
  the datasheet's curves, written by `make plots` (doc/plots.py) from the benches' own output.
- doc/input_stage.png and doc/ina.png: the drawn input stage (A1, the gain network, A2 flipped)
  and the whole macro, written by `make picture`.
