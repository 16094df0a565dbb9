sicflicker instrumentation amplifier
====================================

sicflicker is a three-op-amp instrumentation amplifier with a fixed gain of 100 V/V for strain and
pressure bridges, hard IP on SKY130 at 1.8 V. Two input amplifiers (A1, A2) around a shared gain
network give a differential gain of 25, and a difference amplifier (A3) takes their outputs,
removes the common mode and adds a gain of 4 about the REF pin. It is one drawn macro of
0.367 mm² with its pins on the boundary. Its input noise is 1.4 to 1.7 µVrms from 0.1 Hz to 1 kHz,
and a 6-bit trim brought every one of 90 mismatch samples within 50 µV of zero offset.
The input pairs and their loads are sized for 1/f noise and Pelgrom offset together, from flicker
coefficients extracted from the kit's own device models.

The trim bits are pins and nothing in the IP is clocked, so the IP contains no logic. The chopper
mode of later releases is not built.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Use
   * - VDD
     - supply
     - 1.7 to 1.9 V. The bias starts by itself on the supply ramp. Its core node is within 1 %
       of its running level when a 10 µs ramp ends, but the currents that it delivers are not
       yet within 1 % at that moment.
   * - VSS
     - ground
     - 0 V, also the substrate.
   * - INP, INN
     - analog input
     - Bridge outputs, common mode 0.4 to 0.65 V, full scale ±5 mV differential. Each input
       carries a DC current of -0.09 to 0.32 µA into the pin from its trim cell, the same at
       both inputs, so you should drive them from equal source resistances.
   * - REF
     - analog input
     - Output reference, 0.9 V. It feeds R4b and R3b into A1's output and both trim ladders,
       about 2.5 µA at tt, and its voltage sets the trim step. You must drive it from a low
       impedance: the figures below are for 10 Ω.
   * - OUT
     - analog output
     - OUT - REF = 100 (INP - INN), REF ± 0.5 V at full scale, into 10 pF.
   * - TRIM0 to TRIM5
     - digital input
     - Offset trim code, TRIM5 the most significant bit, offset binary: code 32 gives no
       correction. The pins have no pull-downs, so you must drive each one to VSS or VDD and
       never leave it open. They are static: you set them once after power-up.

Using the amplifier
-------------------

You connect the bridge outputs to INP and INN, hold REF at 0.9 V from a low-impedance source
and load OUT with up to 10 pF. The bench that every figure below comes from uses a bridge of 1 kΩ arms
excited from twice the input common mode, REF through 10 Ω and each TRIM pin through 1 kΩ with
1 ns edges.

To trim a part, you apply zero differential input at 27 °C and choose the code that brings OUT
closest to REF. The correction grows by about 99 µV at the input for each code step above 32
and falls by the same below it, so codes 0 and 63 correct about -3.2 and +3.1 mV. A successive
approximation from the most significant bit, then one comparison with the next code up, finds it
in seven steps. You can keep that code over temperature. In the 30 samples of each corner the
residual stayed within 117 µV from -40 to 125 °C (offset_trimmed_cold and offset_trimmed_hot
below).
The correction is a voltage across an auxiliary pair of A1's own density, so over the input
common-mode range it changes by less than 2 µV at the codes that the 90 samples need and by less
than 11 µV at codes 0 and 63.

Electrical characteristics
--------------------------

Every figure is from ``signoff run`` of signoff/sicflicker.toml and signoff/ina.toml at commit
da3111f on 2026-12-25 (reports build/signoff/sicflicker/report.json and
build/signoff/ina/report.json), unless its row says otherwise. Every cell is its layout, extracted
with capacitance, and the macro's own routes are estimated loads taken from its extraction.
"30 samples" means fixed-seed mismatch.
Corners: tt is tt_027C_1v80 at vcm 0.6 V, ss is ss_n40C_1v70 at vcm 0.65 V, ff is ff_125C_1v90 at
vcm 0.4 V (low and high resistors and capacitors go with ff and ss).

.. list-table::
   :header-rows: 1
   :widths: 24 15 11 11 11 14 14

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Gain (transient, full scale)
     - vcm 0.4 and 0.65 V
     - 99.61 to 99.62
     - 99.57 to 99.58
     - 99.65 to 99.70
     - 99 to 101 V/V
     - extracted layout
   * - Gain error at DC
     - 30 samples
     - -0.54 to -0.23
     - -0.58 to -0.27
     - -0.44 to -0.14
     - ±1 %
     - extracted layout
   * - Input noise, 0.1 Hz to 1 kHz
     - bridge included
     - 1.55
     - 1.42
     - 1.69
     - 5 µVrms (3 stretch)
     - extracted layout
   * - Input noise density
     - 1 Hz, 1 kHz
     - 476, 26.0
     - 434, 23.7
     - 523, 28.3
     - nV/√Hz
     - extracted layout
   * - Offset before trim, 3σ
     - 30 samples, code 32
     - -1.35 / 1.15
     - -1.30 / 1.13
     - -1.42 / 1.18
     - ±2 mV
     - extracted layout
   * - Residual offset after a 27 °C trim, largest magnitude
     - 30 samples, µV
     - 48.9
     - 49.4
     - 46.8
     - ±300 µV (150 stretch)
     - extracted layout
   * - Same code at -40 °C, at 125 °C, largest magnitude
     - 30 samples, µV
     - -91.5, -92.4
     - -93.0, -82.7
     - 87.5, -116.2
     - ±300 µV (own)
     - extracted layout
   * - -3 dB bandwidth
     - 10 pF
     - 65.1
     - 52.2
     - 85.1
     - ≥ 10 kHz
     - extracted layout
   * - CMRR at DC, trimmed code
     - 0.4 to 0.65 V, 30 samples
     - ≥ 85.9
     - ≥ 85.9
     - ≥ 80.5
     - ≥ 76 dB
     - extracted layout
   * - Supply current
     - zero input
     - 271.5
     - 190.1
     - 415.4
     - ≤ 300 µA at tt
     - extracted layout (ss, ff: model bench)
   * - Phase margin A1 and A2, A3
     - real loads
     - 73.6, 65.0
     - 75.0, 67.9
     - 71.8, 60.3
     - ≥ 55°
     - extracted layout
   * - Bias settling after a 10 µs ramp
     - core node VR, within 1 % of its running level
     - 0
     - 0.014
     - 0
     - ≤ 20 µs
     - extracted layout
   * - Trim step, range
     - no mismatch
     - 99.2, -3.17 to +3.08
     -
     -
     - µV, mV
     - extracted layout, make plots at da3111f
   * - Input current, each input
     - code 32
     - 0.26
     - 0.32
     - -0.09
     - µA
     - extracted layout, model bench
   * - REF current
     - code 32
     - 2.45
     - 2.05
     - 3.68
     - µA
     - extracted layout, model bench

The supply currents at ss and ff, the trim step and the pin currents have no limit of their own.
The supply current at ss and ff and the pin currents are read by the same run's model bench on
the transistors at zero input. The trim step is from bench trim_transfer in the ``make plots``
run at commit da3111f.

Curves
------

.. figure:: noise_density.png

   Input-referred noise density at tt, bench noise, every cell extracted.

.. figure:: gain_response.png

   Gain against frequency into 10 pF at the three corners, bench ac.

.. figure:: offset_histogram.png

   Offset of 30 samples at tt before trim (bench offset, code 32) and after the 27 °C trim
   (bench trim).

.. figure:: trim_transfer.png

   Input-referred correction at each code at tt without mismatch, bench trim_transfer.

``make plots`` draws these four from the benches' own output (doc/plots.py, about 6 minutes on
three cores), and each title names its run.

Behavioural model
-----------------

model/ina.va is a Verilog-A model of the whole amplifier with the pins of ina, compiled by OpenVAF
(``make model`` writes build/model/ina.osdi). It writes the circuit's own equations: A1 and A2
each with their input error against their output swing (a cubic), a common-mode coefficient and
an integrator at their unity-gain frequency, around the gain network's R2, Rg and Cf and the input
pairs' capacitance at FB, then A3 the same way around the difference network's four resistors. The
trim adds to A1's input error through per-bit weights and the auxiliary pair's compression, the
input-referred noise is a white floor plus a 1/f term of fitted exponent, and the supply, input and
REF currents are fixed. The white floor is read above 10 kHz, and the 1 Hz value and exponent are
fitted over the whole band from 0.1 Hz to 1 kHz for the smallest worst error of the density. The trim bits are smooth functions of their pin voltages, so the model
needs no event function.

Its parameters are fitted at each corner by the model bench (bench/model.py, a command bench of
signoff/sicflicker.toml) from block simulations: the two networks at their operating levels, each
amplifier at five output levels on its real load, A1 at all 64 trim codes, and the noise of the
input stage and of A3's stage. The bench writes the card (ina_model.spice) into its run folder. To
use the model, load the OSDI file with ``pre_osdi build/model/ina.osdi`` in a .control block,
include the card of the corner you want, and place
``Nina_model VDD VSS INP INN REF OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ina_model``.

The model is characterised at its corner's input common mode and temperature, and its supply
current does not follow VDD. It carries the two halves of the difference network and A1's and
A2's common-mode coefficients, but its common-mode rejection was not compared with the
transistors. It does not model the input capacitance, supply rejection, output current limits or
clipping at the rails.

.. list-table:: Model against transistors, same fixture, no mismatch (model bench of the run above)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, model / transistors
     - tt
     - ss
     - ff
   * - Gain at DC, full-scale chord (V/V)
     - 99.625 / 99.619
     - 99.585 / 99.579
     - 99.698 / 99.702
   * - Difference (model_gain, limit ±0.2 %)
     - 0.0053 %
     - 0.0061 %
     - -0.0038 %
   * - Input noise, 0.1 Hz to 1 kHz (µVrms; own row model_noise, ±5 %)
     - 1.540 / 1.549
     - 1.411 / 1.418
     - 1.680 / 1.690
   * - Noise density at 0.1 Hz (nV/√Hz; own row, ±10 %)
     - 1670 / 1739
     - 1514 / 1579
     - 1850 / 1928
   * - Noise density at 1 kHz (nV/√Hz; own row, ±10 %)
     - 25.2 / 26.0
     - 22.9 / 23.7
     - 27.4 / 28.3
   * - -3 dB bandwidth (kHz; own row, ±5 %)
     - 62.7 / 65.1
     - 50.4 / 52.2
     - 81.4 / 85.1
   * - Offset at code 10 (µV; own row, ±5 µV)
     - -2213.26 / -2213.30
     - -2198.92 / -2198.95
     - -2235.59 / -2235.47
   * - Offset at code 50 (µV; own row, ±5 µV)
     - 1779.40 / 1779.63
     - 1778.01 / 1778.29
     - 1765.78 / 1765.93
   * - Input current at INP (nA; own row, ±5 %)
     - 256.1 / 255.9
     - 319.3 / 319.0
     - -91.6 / -91.5

One power law does not follow the input stage's spectrum from 0.1 Hz to 1 kHz exactly, so the
model's density is fitted for the smallest worst error over the band. It reads 3 to 4 % low at
both ends of the band and within 1 % over the band as a whole. The model's bandwidth is 3 to 4 %
low; the source of that shortfall was not traced.

Long records on the model
-------------------------

These records are too long for CI, so they run on the model (``make records``, results in
build/records/). The model cards come from the model bench at each corner without mismatch, with
every cell extracted. The figures are from the run of ``make records`` at commit 62dc905 on
2026-12-25, whose leaf cells are those of commit da3111f, and which passed every check that the
targets make.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Record, model
     - tt
     - ss
     - ff
   * - Linearity over ±5 mV, worst deviation from the best straight line at OUT (101 points)
     - 21.4 µV (0.0021 %)
     - 36.0 µV (0.0036 %)
     - -32.7 µV (0.0033 %)
   * - 0.1 Hz to 10 Hz noise, largest peak to peak of 10 s windows over 20 seeds, input-referred
     - 8.07 µV
     - 7.74 µV
     - 9.09 µV
   * - The same, mean of each seed's largest, and mean over every window
     - 7.18, 5.79 µV
     - 6.87, 5.31 µV
     - 8.26, 6.37 µV
   * - 0.1 Hz to 10 Hz noise, rms of the band from .noise
     - 1.05 µV
     - 0.96 µV
     - 1.15 µV
   * - Trim step (mean, smallest, largest)
     - 99.1, 96.6, 100.7 µV
     - 98.2, 93.9, 100.8 µV
     - 99.7, 96.6, 100.7 µV
   * - Trim correction at codes 0 and 63
     - -3.17, +3.08 mV
     - -3.14, +3.05 mV
     - -3.19, +3.09 mV
   * - Worst residual after the best code, any offset in the trim range
     - 50.3 µV
     - 50.4 µV
     - 50.3 µV

The linearity of the model comes from its amplifiers' input error against their output level.
At tt it was checked against an 11-point sweep of the same range on the transistors (bench
linearity): 19.05 µV worst on the transistors and 19.31 µV on the model at the same points, which
differ by at most 0.49 µV. The ss and ff records were not checked on transistors. The correction
is monotonic at every corner with every step between 50 and 150 µV, which the record checks, and
every pre-trim offset within ±2 mV (the specification's 3σ limit) lies inside the trim range and
trims to within 51 µV.

The noise record is an estimate from the model's fitted spectrum, because ngspice's devices and
the model's noise sources are silent in transient. The model's input-referred density, with the
bridge's 1 kΩ arms included, shapes 20 Gaussian records drawn from seeds 1 to 20 at 200 Hz for
360 s (350 s at ss, 370 s at ff), each fed to the model's input as a PWL source. Each output is
band-limited to 0.1 to 10 Hz by zeroing the FFT bins outside the band and is referred to the
input by the gain. The peak to peak of each 10 s window is taken, after dropping one window at
each end. The records' band rms lies within 0.4 % of the .noise figure, and the mean peak to peak
is 5.5 times the rms. Expect the largest of about 34 windows to be near the mean of each seed's
largest (7.2 µV at tt), and one record in 20 to reach the largest figure.

The records take about 10 minutes in all: 110 s for the three model cards, 38 s for the
linearity, 7 min 45 s for the noise records (four transients at a time) and 1 s for the trim
codes.

From a 5 V LOCOS amplifier to 1.8 V
-----------------------------------

The three-op-amp topology is unchanged from the 5 V LOCOS designs that it replaces. Three things
had to change.

Input headroom. With 1.7 V of supply and an input common mode of 0.4 to 0.65 V, a standard
pfet_01v8 pair does not fit: a diode-connected device at 20 µA reads Vsg = 1.28 V at tt and 1.37 V
at ss, -40 °C (W/L 80/8), so at 0.65 V its source would sit above the supply. The input pairs are
pfet_01v8_lvt (Vsg 0.58, 0.77 and 0.34 V at tt, ss and ff, W/L 200/4), with their n-well tied to
VDD to keep them out of triode at ff, 125 °C and vcm 0.4 V. A 5 V design has a volt or more to
spare on each of these. The gate voltages are from the block bench device_vgs (bulk at source,
``signoff sim bench/block/blocks.toml device_vgs --schematic``, 2026-12-25).

Threshold. A standard nfet_01v8 mirror diode sits at 0.60 to 0.71 V over the corners (W/L 40/4,
same bench), which puts an lvt pair into triode at vcm 0.4 V and 125 °C, so the loads are
nfet_01v8_lvt (0.48 to 0.60 V). The lvt
nfet is the noisiest device of the kit, so the loads are degenerated by res_high_po and sized
with the pair.

Flicker coefficients. The table gives the kit's coefficients at 27 °C for W/L 20/4, in the form
S_id = Kf Id^AF / (Cox L^2 f^EF), from ngspice .noise on single devices of the kit's tt models
(doc/flicker_table.rst, written by ``make flicker`` in the CI run), beside the figures that the
thesis Flicker noise in MOS transistors gives for its 2 µm process. The last column is computed
from the table's coefficients: the kit's drain noise at 20 µA and L 4 µm, at 1 Hz, put into the
thesis's form S_id = Kf Id / (L^2 f), which is what its Kf means with AF = 1, with L in µm.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 8 8 22

   * - Device
     - Region
     - Kf (SI)
     - AF
     - EF
     - S_id L^2 / Id at 20 µA
   * - pfet_01v8
     - saturation
     - 2.59e-26
     - 1.40
     - 1.00
     - 4.2e-14
   * - pfet_01v8
     - triode
     - 1.45e-33
     - 0.22
     - 1.00
     -
   * - nfet_01v8
     - saturation
     - 4.55e-25
     - 1.54
     - 0.84
     - 1.6e-13
   * - nfet_01v8
     - triode
     - 7.69e-34
     - -0.10
     - 0.84
     -
   * - pfet_01v8_lvt
     - saturation
     - 1.76e-27
     - 1.35
     - 0.88
     - 4.9e-15
   * - pfet_01v8_lvt
     - triode
     - 1.62e-32
     - 0.60
     - 0.88
     -
   * - nfet_01v8_lvt
     - saturation
     - 1.42e-22
     - 1.99
     - 1.20
     - 3.8e-13
   * - nfet_01v8_lvt
     - triode
     - 1.55e-22
     - 2.00
     - 1.20
     -

The thesis (section 7.1, table 7.1) reads Kf of 1.04e-13 for NMOS and about 5.2e-15 for PMOS
devices of W/L 150/10 in saturation at 186 and 750 µA, taking AF as 1 for the table. Its
section 7.4 shows that AF fitted freely is not 1, with -0.82 in its example fit, and table 7.3 shows Kf moving by 8 to 10 times with Vds. The thesis does
not state the unit of L in that form; its magnitudes sit beside the kit's only with L in µm. Read
that way, the kit's nfet_01v8 and pfet_01v8_lvt are close to the thesis's NMOS and PMOS, the
standard pfet_01v8 is eight times noisier than the thesis's PMOS, and the kit's exponents
depart from 1 as the thesis found (AF 1.35 to 2.0 in saturation, EF 0.84 to 1.20). In the thesis's
process the PMOS devices are about 20 times quieter than the NMOS. In this kit the lvt pfet is 78
times quieter than the lvt nfet, so the input pair is PMOS, and the loads' noise must be held down by
degeneration and area. In triode at fixed Vds the noise of the standard devices barely follows
the current (AF near 0), which is why the extraction keeps the two regions apart. The project's
extraction follows the thesis's procedure (section 5.3 and appendix C), with 1/f weights in the
fit.

Macro, pins and area
--------------------

The amplifier is one hard macro, ina, of 805.83 by 456.00 µm (367 458 µm², ina.area_um2 of the
run named under Electrical characteristics), drawn in Magic with every cell placed in it. Its
LEF abstract, build/layout/ina.lef, is written by Magic (``make build/layout/ina.lef``) and
checked against the layout by the analog sign-off. Every pin lies on the boundary and is labelled
on its own metal. The origin is the lower-left corner, and every position below is in µm.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Pin
     - Edge
     - Layer
     - Position
   * - VDD
     - top
     - metal5
     - strap over the full width, y 444.0 to 456.0
   * - VSS
     - bottom
     - metal5
     - strap over the full width, y 0 to 12.0
   * - INP
     - left
     - metal3
     - y 236.5 to 237.5, x 0 to 12.5
   * - INN
     - left
     - metal3
     - y 238.5 to 239.5, x 0 to 12.5, with VSS lines on metal3 at y 235 and 241 on both sides
       of the pair
   * - OUT
     - right
     - metal3
     - y 165.5 to 166.5, x 802.03 to 805.83
   * - REF
     - right
     - metal3
     - y 168.5 to 169.5, x 800.03 to 805.83, beside OUT
   * - TRIM0 to TRIM5
     - bottom
     - metal3
     - 1 µm wide at x 19.725, 29.685, 39.645, 49.605, 59.565 and 69.525 (left edges), y 0 to 20.66

You should strap VDD and VSS from above on metal5 over their whole length, because every block
taps them from there. The input pair runs on metal3 between its own VSS lines, so you should keep
your own signals off metal3 and metal4 beside INP and INN at the left edge.

The macro is built from seven drawn cells:

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Cell
     - Outline (µm)
     - Placed
   * - input_stage (A1, gain network, A2)
     - 631.3 x 186.0
     - along the top, left
   * - diff_network
     - 143.5 x 166.8
     - along the top, right of the input stage
   * - opamp_out (A3)
     - 287.0 x 183.0
     - lower right, on the bias, under the difference network
   * - bias
     - 222.0 x 39.0
     - lower right, on the VSS strap
   * - trim_dac (two)
     - 188.0 x 209.0 each
     - lower left, under A1 and toward A2

The cells alone take 281 200 µm², so the macro is over the architecture's budget of
250 000 µm², which no floorplan of these cells meets. The two trim cells take 78 600 µm², most of
it the ladders' 0.35 µm resistor segments. The space between the two trim cells (x 204 to 290,
y 12 to 216) is kept for the chopper clock logic and its CHOP and CLK pins, which later work adds.

.. figure:: ina.png

   The drawn macro, from the built GDS (``make picture``).
