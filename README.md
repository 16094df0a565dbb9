# sicflicker

sicflicker is a three-op-amp instrumentation amplifier for strain- and pressure-bridge inputs, on
SKY130 at 1.8 V: a fixed gain of 100 V/V, an input common mode of 0.4 to 0.65 V, ±5 mV full
scale, 5 µVrms of input noise from 0.1 Hz to 1 kHz, and a 6-bit offset trim whose bits are pins.
Its input pairs and their loads are sized for 1/f noise and Pelgrom offset together, from flicker
coefficients that the project's own Python code extracts from ngspice `.noise` on single kit
devices.

This is a first cut at transistor level. Every figure below is from the schematic; nothing is
drawn yet, and there is no model yet (see the open items at the end).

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

OUT − REF = (1 + 2 R2/Rg)(R4/R3)(INP − INN) = 25 × 4 × (INP − INN). u is one res_high_po unit
(W 2 µm, L 100 µm, about 16.4 kΩ), so every ratio is a ratio of counts.

| Cell | View | What it is |
|---|---|---|
| bias | xschem | beta multiplier (nfet_01v8 1:4, res_high_po), latch start-up that turns off once the loop conducts, five nfet current sinks |
| opamp_in | xschem | A1 and A2: two-stage Miller amplifier, pfet_01v8_lvt input pair 475/6 in its own n-well at VDD, degenerated and cascoded nfet_01v8_lvt mirror, cascoded 40 µA tail |
| opamp_out | xschem | A3: the same topology, 160/4 pair, 60 µA second stage for R4 and 10 pF |
| gain_network | xschem | R2a, Rg, R2b from res_high_po units with dummies, MiM capacitor across each R2 |
| diff_network | xschem | R3a, R4a, R3b, R4b from 40 units with dummies |
| trim_dac | xschem | complementary R-2R ladders from REF set the gate difference of an auxiliary pfet_01v8_lvt pair that steers current into A1's first-stage load; code 32 gives zero correction |
| input_stage | SPICE | A1, A2 and the gain network |
| ina | SPICE | the top: pins VDD, VSS, INP, INN, REF, OUT, TRIM0 to TRIM5 |

The trim correction is a voltage across an auxiliary pair of A1's own device and current density,
so it is referred to the input by a ratio of two gm's that track over temperature, not by a bias
current over gm1. A twin trim_dac held at code 32 loads A2 in the same way, and the auxiliary
pairs' gates follow the input common mode, so a trimmed part keeps its CMRR. At the ends of the
code range the correction still moves by about 35 µV over the common-mode range, which is an
open item.

## Results

All figures are from the schematic (transistors with junction areas and estimated wire
capacitance; no layout). They come from `signoff sim signoff/sicflicker.toml` runs of
2026-12-24: the nominal figures from one run of every bench at each corner (`--samples 0`), the
sampled ones from one run of 30 fixed-seed mismatch samples at each corner. Corners:
tt_027C_1v80 (vcm 0.6 V), ss_n40C_1v70 (vcm 0.65 V), ff_125C_1v90 (vcm 0.4 V).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Gain in transient, typical (function_tt) | 99 to 101 V/V | 99.62 | | | met |
| Gain in transient, vcm 0.4 and 0.65 V (function) | 99 to 101 V/V | 99.61 to 99.62 | 99.57 to 99.58 | 99.65 to 99.70 | met |
| Input noise, 0.1 Hz to 1 kHz (noise) | ≤ 5 µVrms | 1.56 | 1.43 | 1.70 | met (stretch 3 µVrms met) |
| Offset before trim, 3σ of 30 samples (offset) | ±2 mV | −1.44 / 1.55 | −1.45 / 1.55 | −1.45 / 1.55 | met |
| Residual after a 27 °C trim, 30 samples (offset_trimmed) | ±300 µV | | | | worst 48.7 µV, met (stretch ±150 µV met) |
| Same code held at −40 °C (own row offset_trimmed_cold) | ±300 µV | | | | worst −97.1 µV, met |
| Same code held at 125 °C (own row offset_trimmed_hot) | ±300 µV | | | | worst −91.9 µV, met |
| Gain error, 30 samples (gain_error) | ±1 % | | | | −0.60 to +0.08 %, met |
| −3 dB bandwidth into 10 pF (bandwidth) | ≥ 10 kHz | 67.6 | 53.8 | 89.0 | met |
| CMRR at DC at the trimmed code, 30 samples (cmrr) | ≥ 76 dB | ≥ 85.0 | ≥ 83.9 | ≥ 79.2 | met |
| Trim correction's change over the common mode (own row cmrr_trim_term) | ±15 µV | | | | worst −13.5 µV, met |
| Supply current (supply_current) | ≤ 300 µA at tt | 282.6 | | | met |
| Phase margin A1, A2 (lower of single and common-mode break) | ≥ 55° | 75.3 | 76.6 | 73.7 | met |
| Phase margin A3 | ≥ 55° | 69.2 | 72.3 | 63.9 | met |
| Bias settling after a 10 µs ramp (startup) | ≤ 20 µs | 0 | 0.009 | 0 | met |
| Model gain against transistors (model_gain) | ±0.2 % | | | | open: no model yet |

`make check` prints the same rows again from the run that CI makes, and that run's report is the
one that counts: build/signoff/sicflicker/report.json.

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

Two commands do all the set-up on a fresh machine with the kit in $PDK_ROOT, ngspice, xschem and
signoff on the PATH:

    make sim      # the whole amplifier at typical, every bench, its figures printed
    make check    # what CI runs: netlists, flicker tables, tests, signoff run, the open items

`make test` is the test command (Python unit tests of the product code). `make blocks` runs each
leaf cell on its own block benches (`make blocks CORNER=ss_n40C_1v70`), and `make headroom` the
headroom window at the two crossings of the architecture. The bench cmstep steps the input common
mode of the whole circuit and prints the overshoot and any swing back of A1's and A2's output
common mode.

## Sign-off

The project needs the sign-off command `signoff`, which the machine provides; the project writes
none of its checks. `signoff run signoff/sicflicker.toml` holds every figure to the specification's
locked limits over the corners and mismatch samples. Its last line is its verdict, and only
SIGNOFF PASS is signed off. Until every part is built it ends in SIGNOFF OPEN at best: what is not
met or not built yet stands in signoff/pending, which CI prints.

## Documents

- doc/design_review.rst: the review of the architecture and of its second reading, each finding
  with its fix and the run that covers it.
- doc/failures.rst: design failures met on the way, with cause and fix.
- doc/flicker_table.rst: the Kf, AF and EF table and the sizing table, written by `make flicker`.
