Design review
=============

The architecture was reviewed before design work by readings that had only the specification and
the plan, each hunting one kind of failure (ordinary operation, limits and mode changes, budgets).
A second reading of the plan added two cases (R1 and R2 below). Each finding is kept here with its
failing case, its severity, the fix, and the test or run that covers it.

Unless a line says otherwise, every figure is from the schematic (no layout exists) and from
``signoff sim signoff/sicflicker.toml`` runs of 2026-12-24 on the specification's corners:
tt_027C_1v80 at vcm 0.6 V, ss_n40C_1v70 at vcm 0.65 V and ff_125C_1v90 at vcm 0.4 V, so the ss and
ff corners are also the two headroom crossings. "30 samples" means the fixed-seed mismatch run of
30 samples at each of the three corners. Block figures come from ``make blocks`` (the leaf cell
alone on its block bench, ideal 5 uA bias sinks) at the corner named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - 1
     - No input common-mode range: a pfet_01v8 pair needs its source above VDD at ss, -40 C, 1.7 V,
       vcm 0.65 V; an lvt pair on an nfet_01v8 mirror goes into triode at ff, 125 C, vcm 0.4 V.
     - high
     - pfet_01v8_lvt input pairs, nfet_01v8_lvt loads, a two-sided headroom window. The pair's
       n-well is tied to VDD rather than to its source: with the bulk at the source the pair sat
       90 mV from triode at the ff crossing (doc/failures.rst).
     - function row at vcm 0.4 and 0.65 V at each corner: 99.61/99.62 (tt), 99.57/99.58 (ss),
       99.70/99.65 V/V (ff), all met. Headroom deck at the crossings (limit 150 mV): at ss,
       A1 and A2 tail Vsd 262 mV, A3 tail Vsd 190 mV with A3's input at 0.749 V (full scale);
       at ff, A1 and A2 pair Vsd 407 mV, A3 pair Vsd 395 mV with A3's input at 0.449 V.
   * - 2
     - The common-mode loop of A1 and A2 has 18 to 36 degrees of margin: R2 and the gate
       capacitance at FB put a pole near the crossover.
     - high
     - Cf of four MiM units (30 x 30 um) across each R2; mirror pole raised by degenerating the
       loads. The mirror pole is 2.80, 2.63 and 2.53 times the GBW (block bench opamp_in_loop at
       tt, ss, ff; 6.5 MHz against 2.3 MHz at tt), short of the plan's factor of three; the
       margins are met with it, and the shortfall stays a plan-budget miss.
     - loop bench with the common-mode break: pm_a1 and pm_a2 75.3 (tt), 76.6 (ss),
       73.7 degrees (ff), met. The function transient is settled to 30 pV peak to peak in the
       window it reads, 130 us after the step; ringing right after a step is looked for by the
       common-mode step of finding 3.
   * - 3
     - A single loop break with the other loop closed reads a false margin.
     - high
     - The loop bench breaks A1 and A2 singly and together and reports the lower figure.
     - loop bench: single breaks read 108.1/107.7 degrees at tt against 75.3 at the common-mode
       break, so the single break alone would overstate the margin by 33 degrees. Checked against
       a common-mode step of the whole circuit (bench cmstep, 10 mV step with a 1 ns edge): the
       output common mode overshoots by 43.6, 42.7 and 44.3 % (tt, ss, ff), which is R2 || Cf
       against the capacitance at FB (a zero below the R2 Cf pole), and then settles with no
       swing below its final value at any corner (undershoot 0). A second-order loop of 30 degrees
       would swing back by about 40 % of its overshoot.
   * - 4
     - 90 dB of open-loop gain is out of reach on A2's real load; the gain error fails.
     - high
     - 40-unit diff_network (R3 4 u, R4 16 u). Loaded A_OL still misses the plan's 80 dB for A2.
     - gain bench, loaded A_OL at tt/ss/ff: A1 81.7/80.8/84.3 dB, A2 73.4/72.6/72.9 dB,
       A3 93.3/91.1/78.7 dB. The plan's 80 dB budget is missed by A2 at every corner and by A3 at
       ff. The gain_error row is met over 30 samples: -0.60 to +0.08 %.
   * - 5
     - The CMRR budget used a resistor mismatch that the kit does not give.
     - medium
     - 40-unit diff_network; opamp_in CMRR of at least 92 dB.
     - cmrr row over 30 samples, each at its own trimmed code: worst 85.0 (tt), 83.9 (ss),
       79.2 dB (ff), met. Block bench opamp_in_dc, no mismatch: A1 95.8 (tt), 95.0 (ss),
       92.4 dB (ff). opamp_in's CMRR with mismatch alone is not measured.
   * - 6
     - The noise budget integrated with EF = 1 at 27 C; loads sized for offset alone give 6 to
       8 uVrms.
     - medium
     - The flicker package fits EF for each device and the sizing integrates it at 125 C; loads
       degenerated with 4.94 kohm.
     - noise row: 1.56 (tt), 1.43 (ss), 1.70 uVrms (ff), met, stretch met. EF of each device and
       region is printed by ``make flicker`` (doc/flicker_table.rst, tt models, 125 C).
   * - 7
     - The offset row had no margin for a 30-sample estimate.
     - medium
     - sigma at most 0.5 mV: input devices 475/6 (2850 um2).
     - offset row over 30 samples, 3 sigma about the mean: -1.44/1.55 (tt), -1.45/1.55 (ss),
       -1.45/1.55 mV (ff), met.
   * - 8
     - Trim code 32 is not zero, and the step depends on gm1.
     - low
     - The trim is a voltage on an auxiliary pair of A1's device and density, from
       complementary R-2R ladders, so the step is a ratio of gm's and code 32 is the ladders'
       midpoint.
     - Block bench trim_dac_code (tt, ss, ff): code 32 at 0.018, 0.020 and 0.018 LSB; step
       99.0, 97.2 and 100.0 uV at A1's input; range at least +3.02/-3.11 mV; DNL at most
       0.036 LSB. offset_trimmed row over 30 samples: worst 48.7 uV,
       met, stretch met.
   * - 9
     - A3's class-A output could not carry a 4-unit R4 at the cold corner.
     - medium
     - R4 of 16 units; A3's second stage at 60 uA.
     - function row at ss_n40C_1v70 with vcm 0.4 V: 99.57 V/V, met.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R1
     - A part trimmed at 27 C leaves the plan's +-300 uV at the temperature ends, and no row
       sees it. In the plan the correction is I_unit/gm1 with I_unit from the PTAT-like bias,
       so a 1.5 mV correction set at 300 K grows to about 2.0 mV at 125 C and falls to about
       1.2 mV at -40 C (residuals near 490 and 330 uV). Shown by arithmetic on the plan; the
       plan's current-mode trim was not built.
     - high
     - The built trim is voltage-mode: REF over the ladders sets the auxiliary pair's gate
       difference, and the pair has A1's device and current density, so the input-referred
       correction is a ratio of two gm's that share their bias and temperature. Rows
       offset_trimmed_cold and offset_trimmed_hot hold each sample's 27 C code and judge the
       residual at -40 and 125 C.
     - trim bench over 30 samples at each corner, code held: worst -97.1 uV at -40 C and
       -91.9 uV at 125 C, both rows met.
   * - R2
     - CMRR is budgeted without the trim correction, which changes with the common mode through
       gm1; a bench at code 32 cannot see it.
     - medium
     - The cmrr bench searches each sample's code first and judges CMRR at it. A twin trim_dac at
       code 32 loads A2 like A1, the auxiliary pairs' gates follow the input common mode, and
       A1's tail is cascoded. The CMRR budget gets a trim term of 15 uV over the 0.25 V span
       (the 76 dB limit's 40 uV less the 80 dB budget's 25 uV), held by the own row
       cmrr_trim_term.
     - Shown on a prototype with the auxiliary gates at a fixed level: trimmed CMRR fell by up to
       26 dB (doc/failures.rst). After the fix, over 30 samples: cmrr_trim_term worst
       -13.5 uV (ss), met, with codes 19 to 42. At codes 0 and 63 the term is still about
       35 uV (C1 below), so the case is open for corrections beyond about 1.5 mV; the cmrr row at the trimmed code worst 79.2 dB (ff), met. A1's tail
       current changes by 0.086, 0.26 and 0.12 % (tt, ss, ff) over vcm 0.4 to 0.65 V on
       block bench opamp_in_dc.

Review of the changes to the plan
---------------------------------

The built design departs from the plan in four places: the trim is voltage-mode (R-2R ladders
onto an auxiliary pair of A1's density, with a common-mode follower setting the pair's gates and
a new port VCM), a twin trim_dac at code 32 loads A2 and takes a fifth bias output, the input
pairs' n-well is tied to VDD, and the mirror pole is 2.5 to 2.8 times the GBW. These changes
were read again apart from their design, with only the requirements and the plan, and worked
through with single-block and whole-circuit decks on the schematic (tt; ss, -40 C, 1.7 V with
high resistors; ff, 125 C at 1.9 and 1.7 V with low and high resistors). No row failed. Three
budget overruns were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - C1
     - The common-mode follower's gain is 0.690 at ss and 0.677 at ff (AC, trim_dac alone), so
       at codes 0 and 63 the trim term is about 35 uV at ss and 32 uV at ff over vcm 0.4 to
       0.65 V, against the 15 uV budget.
     - low
     - None yet. Tying the followers' bodies to their sources cut the term at ss to about 4 uV
       and raised it at ff to about 43 uV (doc/failures.rst). Open, and listed.
     - Whole circuit at codes 0, 32 and 63, ss and ff, by decks kept outside the project. The own row
       cmrr_trim_term covers the 30 samples, whose codes lie within 19 to 42.
   * - C2
     - The two auxiliary pairs (47.5/6) add about 89 uV sigma each at the inputs, 127 uV
       together, against the plan's 0.1 mV for trim_dac, A3 and bias together. The total sigma
       comes to about 0.48 mV of the 0.5 mV cap.
     - low
     - None in this cut; a larger auxiliary pair at the same W/L would halve it, at a cost in
       the mirror pole.
     - offset row over 30 samples: 3 sigma 1.55 mV at worst, met.
   * - C3
     - Each trim_dac draws about 15 uA, so the supply current at tt is 282.6 uA against the
       plan's 253 uA.
     - low
     - None in this cut; the trim_dac's diode and the CMREF sink can be scaled down.
     - supply row at tt: 282.6 uA of 300 uA, met.

No fault was found in the headroom of the new devices at ss and ff (the auxiliary
tail is saturated at ss by only 13 to 16 mV), the trim range at 27 C (-3.11 to +3.02 mV at
every process corner), the step (95 to 98 uV), the code-32 zero (about 2 uV at the input), the
trim_dac's noise (0.27 uVrms at ff), the follower's response (no peaking) and a power-up with
code 0 applied. Code changes in transient, a floating TRIM pin, REF source impedance and the
n-well's supply rejection were not looked at.

Crossings
---------

The whole circuit was also run once, without mismatch, at ff, 125 C and 1.7 V (vcm 0.4 V, and
0.65 V for the function row): gain 99.74 and 99.65 V/V, noise 1.72 uVrms, bandwidth 87.1 kHz,
pm_a1 and pm_a2 73.3 degrees, pm_a3 64.1 degrees, A1 pair Vsd 379 mV, A3 pair Vsd 367 mV, CMRR
87.6 dB at code 32, bias settled before the ramp ended. Each block's shortest bench has not yet
been run at the crossings, nor have the passives been taken to the corner opposite the
transistors' (slow transistors with low resistors and capacitors, and the reverse). That step
stands in the open items.
