Design review
=============

The architecture was reviewed before design work by readings that had only the specification and
the plan, each hunting one kind of failure (ordinary operation, limits and mode changes, budgets).
A second reading of the plan added two cases (R1 and R2 below). Each finding is kept here with its
failing case, its severity, the fix, and the test or run that covers it.

Unless a line says otherwise, the figures of the first two tables are from the schematic, before
the input stage was drawn, and from ``signoff sim signoff/sicflicker.toml`` runs of 2026-12-24 on
the specification's corners:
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
       -13.5 uV (ss), met, with codes 19 to 42, and the cmrr row at the trimmed code worst
       79.2 dB (ff), met. At codes 0 and 63 the term was still about 35 uV (C1 below) until the
       trim cell's third cut, and the own row cmrr_trim_term_ends now holds it there. A1's tail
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
     - Tying the followers' bodies to their sources cut the term at ss to about 4 uV and raised
       it at ff to about 43 uV. The third cut removes the follower: the auxiliary gates sit at
       A1's own input (VCM) and the auxiliary tail copies A1's at a tenth (doc/failures.rst).
     - Own row cmrr_trim_term_ends (bench trim_ends, whole circuit at codes 0, 32 and 63, no
       mismatch, schematic, 2026-12-25): -7.1/+6.9 (tt), -11.3/+10.9 (ss), -3.7/+4.2 uV (ff),
       met. cmrr_trim_term over 30 samples at ss after the change: -2.3 to +2.8 uV.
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
     - The third cut of the trim cell drops the follower and its CMREF sink.
     - supply row at tt: 282.6 uA of 300 uA before, 270.9 uA after the change (schematic), met.

No fault was found in the headroom of the new devices at ss and ff (the auxiliary
tail was saturated at ss by only 13 to 16 mV, which D1 below mends), the trim range at 27 C (-3.11 to +3.02 mV at
every process corner), the step (95 to 98 uV), the code-32 zero (about 2 uV at the input), the
trim_dac's noise (0.27 uVrms at ff), the follower's response (no peaking) and a power-up with
code 0 applied. Code changes in transient, a floating TRIM pin, REF source impedance and the
n-well's supply rejection were not looked at.

Crossings
---------

Each block's shortest bench and the whole circuit were run once at the four crossings that the
specification's ranges allow, without mismatch, on the schematic, by ``make crossings``
(``signoff sim bench/block/blocks.toml``, runs in build/crossings). The block benches take the
corner's own vcm. The function, loop and headroom benches run at vcm 0.4 and 0.65 V, and the
table gives the lower figure of the two. The cmrr bench sweeps vcm itself and runs at code 32.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Crossing
     - Process
     - Supply
     - Temp.
     - R and C
     - vcm
   * - ss_n40C_1v70 (slow and cold)
     - ss
     - 1.7 V
     - -40 C
     - high
     - 0.65 V
   * - ff_125C_1v70_rclow (fast and hot at low supply)
     - ff
     - 1.7 V
     - 125 C
     - low
     - 0.4 V
   * - ss_n40C_1v70_rclow (passives against transistors)
     - ss
     - 1.7 V
     - -40 C
     - low
     - 0.65 V
   * - ff_125C_1v90_rchigh (passives against transistors)
     - ff
     - 1.9 V
     - 125 C
     - high
     - 0.4 V

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 14 20

   * - Bench and figure
     - ss_n40C_1v70
     - ff_125C_1v70_rclow
     - ss_n40C_1v70_rclow
     - ff_125C_1v90_rchigh
     - Limit
     - Status
   * - function: gain_vv at vcm 0.4 / 0.65 V
     - 99.570 / 99.578
     - 99.736 / 99.650
     - 99.602 / 99.614
     - 99.658 / 99.638
     - 99 to 101 V/V (function row)
     - met
   * - loop: pm_a1 and pm_a2 (deg)
     - 76.5
     - 72.6
     - 71.7
     - 78.6
     - at least 55 (pm_a1, pm_a2)
     - met
   * - loop: pm_a3 (deg)
     - 68.7
     - 61.2
     - 64.4
     - 65.8
     - at least 55 (pm_a3)
     - met
   * - cmrr: cmrr_db at code 32, no mismatch
     - 109.1
     - 87.6
     - 108.2
     - 93.0
     - at least 76 dB (cmrr)
     - met without mismatch; the 30-sample row was not run at the crossings
   * - headroom: a1_tail_vsd_mv / a1_pair_vsd_mv
     - 262 / 649
     - 578 / 379
     - 245 / 644
     - 772 / 414
     - 150 mV (plan)
     - met
   * - headroom: a3_tail_vsd_mv / a3_pair_vsd_mv
     - 190 / 656
     - 505 / 367
     - 173 / 649
     - 698 / 405
     - 150 mV (plan)
     - met
   * - headroom: aux_tail_margin_mv (trim tails, Vsd over Vdsat)
     - 66.4
     - 82.2
     - 57.4
     - 82.1
     - 50 mV (review)
     - met without mismatch. Over 30 samples 58.0 to 71.7 mV at ss_n40C_1v70 (met) and 45.7 to
       64.2 mV at ss_n40C_1v70_rclow (missed by 4.3 mV). After the cascode bias moved to 2 1/8
       units, 52.4 to 65.4 and 52.5 to 61.9 mV (met, see D1)
   * - bias_op: i_a1_op_ua (uA)
     - 3.41
     - 7.37
     - 4.98
     - 5.09
     - running state
     - works, start-up node X below 0.5 uV
   * - opamp_in_dc: cmrr_a1_db, A1 alone
     - 95.1
     - 88.0
     - 104.1
     - 76.8
     - 92 dB with mismatch (plan)
     - missed at both ff crossings, by 15.2 dB at ff_125C_1v90_rchigh; open
   * - opamp_in_dc: gain_error_pct, input stage
     - -0.25
     - -0.57
     - -0.34
     - -0.37
     -
     -
   * - opamp_in_dc: vsd_tail_min_mv / vsd_pair_min_mv
     - 248 / 629
     - 609 / 446
     - 248 / 661
     - 777 / 441
     - 150 mV (plan)
     - met
   * - opamp_out_dc: cmrr_a3_db, A3 on the difference network
     - 75.9
     - 67.4
     - 78.6
     - 65.0
     -
     - 93 dB or more at the input with A1 and A2's gain of 25
   * - opamp_out_dc: output range (V), error from the mid-scale slope
     - 0.378 to 1.418
     - 0.377 to 1.418
     - 0.378 to 1.418
     - 0.377 to 1.417
     - REF +-0.5 V
     - met, error at most 0.05 mV
   * - trim_dac_noise: vn_uvrms at A1's input
     - 0.220
     - 0.273
     - 0.213
     - 0.285
     -
     -

The whole circuit works at every crossing, and every row that was run holds there. Two figures
miss a budget that is not a row. A1's own CMRR (block bench opamp_in_dc, no mismatch) falls from
92.4 dB at ff_125C_1v90 to 76.8 dB at ff_125C_1v90_rchigh and 88.0 dB at ff_125C_1v70_rclow,
against the plan's 92 dB with mismatch. A1 and A2 lose it alike, so the whole circuit still reads
93.0 and 87.6 dB there without mismatch. The cmrr row's 30 samples, each at its own trimmed code,
were then run at both (``signoff sim bench/block/blocks.toml cmrr --samples 30 --schematic``):
worst 84.6 dB at ff_125C_1v90_rchigh and 79.5 dB at ff_125C_1v70_rclow, both above 76 dB, with
cmrr_trim_term within -1.1 to +1.3 uV. The trim tails keep 57.4 mV over Vdsat at ss_n40C_1v70_rclow without mismatch and
45.7 mV in the worst of 30 samples (``signoff sim bench/block/blocks.toml headroom --corner
ss_n40C_1v70_rclow --samples 30``), where the review asked for 50 mV. Low resistors raise the
bias current and the cascode drop, so MTC rather than MT is the device at the edge there, and the
two devices share about 125 mV above their Vdsat's at that corner. The cascode bias was then
lowered from 2 1/4 to 2 1/8 units (RC3 L 36 to L 18), which gives MT at high resistors and MTC at
low resistors the same margin: the worst of 30 samples is now 52.5 mV at ss_n40C_1v70_rclow and
52.4 mV at ss_n40C_1v70, with 63.4 and 64.2 mV at the two ff crossings. The noise, offset, gain
and trim rows were not run at the crossings.

Repairs of the first cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - D1
     - The auxiliary trim pair's tail kept only 13 to 16 mV between Vsd and Vdsat at ss, -40 C,
       1.7 V, vcm 0.65 V over 30 samples.
     - medium
     - The auxiliary tail is A1's tail over ten (pfet_01v8_lvt at A1's lengths, with a copy of A1's
       reference) under 2 1/8 units of cascode bias, and the pair's gates sit at VCM.
     - headroom deck, aux_tail_margin_mv, 30 samples at ss_n40C_1v70 (schematic): 58.0 to
       71.7 mV under 2 1/4 units, against the 50 mV asked, and 45.7 mV at the crossing with
       low resistors. Under 2 1/8 units 52.4 mV (ss_n40C_1v70) and 52.5 mV
       (ss_n40C_1v70_rclow), both met. The trim, trim_ends, cmrr (ff, 30 samples), supply and
       noise figures moved by at most 0.3 uV, 0.1 dB and 0.2 uA.
   * - D2
     - bench/loop.sp assembles the cells by hand, a second copy of the top netlist, which could
       drift from ina.
     - low
     - The loop and function benches print the DC levels of OUT1, OUT2 and OUT at zero input. The
       loop deck carries the same wire estimates as input_stage and ina.
     - Schematic, no mismatch, 2026-12-25: OUT1, OUT2, OUT agree to better than 1e-10 V at every
       corner (0.599672 / 0.599671 / 0.897816 V at tt, 0.649678 / 0.649677 / 0.898213 V at ss,
       0.399645 / 0.399643 / 0.896107 V at ff).
   * - D3
     - Magic's generator draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and the
       first cut used W 2 and W 6.
     - medium
     - opamp_in, gain_network and diff_network moved to res_high_po_2p85 (unit L 143, 16.4 kohm;
       RZ L 25) and res_high_po_5p73 (R3, R4 L 86), unit counts kept. The sizing step offers
       only drawn widths, which set the loads at 380 um.
     - Every row re-run by CI on the new netlists; LVS of the drawn cells matches the
       schematics' resistors by name.

Drawn input stage
-----------------

The figures of this section are from the first release, before the whole macro was drawn.
opamp_in, gain_network and input_stage are drawn in Magic by ``layout/*.tcl`` (``make layout``) and
were checked by the analog configuration of the first release: zero DRC errors in the KLayout deck and in
Magic's full rules, and an LVS match, for each of the three. The input stage is 631.3 um by
183.0 um, 115532 um2 (input_stage.area_um2), with opamp_in at 49959 um2 and gain_network at
10287 um2. In signoff/sicflicker.toml opamp_in and gain_network are simulated from their layout,
extracted with capacitance, so every row of the specification, noise included, is judged with the
input stage extracted. The other cells stay schematic.

A1's input pair is a cross-coupled quad of five-finger cells with a dummy column at both ends of
both rows, in one n-well on VDD. The load mirror is interleaved ABBAABBA with end dummies, and each
degeneration resistor is split into two series halves laid ABBA with dummy resistors at both ends.
The Miller capacitor lies over the pfet row. The gain network is one row of 18 units (two dummies
at each end, R2a, Rg, R2b), mirror-symmetric about Rg, with Cfa and Cfb over the resistors. A2 is
A1 flipped left to right on the other side of the network.

The figures below compare the extracted input stage with its schematic, both from
``signoff sim signoff/sicflicker.toml`` runs of 2026-12-25 (with and without --schematic), the
offset over 30 samples and the others without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, schematic / extracted
     - tt_027C_1v80
     - ss_n40C_1v70
     - ff_125C_1v90
   * - Offset sigma, 30 samples (mV)
     - 0.526 / 0.460
     - 0.527 / 0.459
     - 0.526 / 0.463
   * - Input noise, 0.1 Hz to 1 kHz (uVrms)
     - 1.558 / 1.549
     - 1.427 / 1.419
     - 1.700 / 1.690
   * - Bandwidth into 10 pF (kHz)
     - 67.9 / 65.0
     - 54.0 / 51.9
     - 89.4 / 85.0
   * - pm_a1 and pm_a2, common-mode break (deg)
     - 75.2 / 74.3
     - 76.5 / 75.6
     - 73.6 / 72.6
   * - pm_a3 (deg)
     - 66.0 / 66.0
     - 68.9 / 68.9
     - 61.0 / 60.9

Only the offset sigma moves by more than 10 %. The extracted cell draws threshold mismatch for
each finger (the quad alone has 20 devices where the schematic has two), so the same seeds give
other samples, and a sigma estimated from 30 samples scatters by about 13 %. Two more seeds at tt
read 0.361 and 0.423 mV on the schematic and 0.550 and 0.427 mV extracted, so the two views agree
within that scatter (about 0.44 and 0.48 mV over 90 samples each). The bandwidth falls by 4 to 5 %
because the wiring adds about 0.85 pF from OUT to CZ, 5 % of the Miller capacitor, and lowers A1's
and A2's GBW (schematic 2.33, extracted 2.22 MHz at tt, block bench opamp_in_loop, runs of
2026-12-25). The same capacitance and 276 fF on the diode node TRIMN lower the mirror pole by
about 10 % (6.54 to 5.91 MHz at tt, same runs), to 2.44 to 2.66 times the GBW, and cost about one
degree of margin.

The drawn blocks have rows of their own in the analog configuration (now signoff/ina.toml), from block benches on the
extracted cells with ideal bias sinks and loads: opamp_in's open-loop gain at 1 Hz on an 80 kohm
and 7 pF load (82.5, 83.9 and 78.7 dB at tt, ss and ff), the gain network's ratio over 30 samples
(24.965 to 25.043) and the input stage's differential gain (24.87 to 24.93 V/V). The analog
configuration also plants a layout fault, one diagonal of A1's quad wired to the TRIMP track
instead of TRIMN (tests/faults/quad_drain_swapped.patch), which LVS catches.

Review of the model plan
------------------------

The plan of the Verilog-A model and its bench was read for faults by a reader that had only the
specification and the plan. Its findings are F1 to F8. Trial runs of the block decks before the
model was written added M1. Figures are from ``signoff sim signoff/sicflicker.toml model``
runs of 2026-12-25 without mismatch, the input stage extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - M1
     - At ff_125C_1v90 the small-signal open-loop gains read in the closed loop (81.7, 73.4 and
       78.7 dB for A1, A2, A3) predict a gain error of -0.41 %, against -0.29 % on transistors.
       A3's input error has the opposite sign to its output there, because the network moves
       A3's input common mode by a tenth of OUT and A3's common-mode gain (about 56 dB of
       rejection at 125 C) outweighs its differential term. A magnitude in dB loses the sign.
     - high
     - Each amplifier is modelled by its signed input error against its output level, read by
       .op on its real load. A1 and A2 also carry a common-mode coefficient rho, read from a
       20 mV common-mode step with the output term taken off.
     - model bench at ff: A3's error slope -1.15e-4 per volt, gain_delta_pct -0.0039 %.
       Unit test test_common_mode (both signs).
   * - F1
     - The plan's second stage, x (1 + (1 + k) g3(x)) = k D with g3 the small-signal inverse gain
       at each level, overstates the chord by (1 + k) c2/6. With A3 at 60 dB over the last 50 mV
       before +0.5 V the model reads 0.255 % against 0.023 %.
     - high
     - The input error e(s) itself (a cubic through five .op levels to 1.1 times full scale,
       straight beyond them) enters each amplifier's equation, so the chord integrates it.
     - Unit test test_input_error_known_cubic. model_gain at all three corners: 0.0053,
       0.0061 and -0.0039 %.
   * - F2
     - A fault in a network cannot fail model_gain, since the model and the transistors read the
       same faulty cells. A single k also misreads unequal halves: with R4b at 17 units, k_a is
       0.59 % off and the mean of k_a and k_b 2.5 % off.
     - medium
     - The model writes both dividers of the difference network (R3a, R4a, R3b, R4b). The own
       row model_gain_error holds the model's gain error to the transistors' 1 %, and the planted
       fault fault_circuit_model fails it.
     - With R3b at three units the network bench reads ratio_b 5.333, the model 102.239 V/V and
       the transistors 102.234 V/V (tt), so model_gain holds at 0.005 % and model_gain_error
       fails at +2.24 %. Unit test test_differential_ratio.
   * - F3
     - Trim weights from single-bit flips assume that the bits add. On A1's bench at all 64 codes
       the single-bit sum misses the table by 0.38, 0.68 and 0.21 LSB at tt, ss and ff.
     - medium
     - A1's input error is read at all 64 codes in one run and fitted as per-bit weights plus
       the auxiliary pair's compression, t + t2 t^2 + t3 t^3.
     - trim_fit_lsb 0.0006, 0.0016 and 0.0004 LSB at tt, ss and ff. Unit test
       test_trim_known_weights (a doubled ladder is caught).
   * - F4
     - ngspice exits 0 after a failed measure, and a stale log from another corner would pass.
     - medium
     - Every block deck ends with an echoed line naming the deck and the corner. The reader
       refuses a log without it or from another corner, and any error, failed measure, value
       that is not available, nan or inf. Old logs and tables are deleted before each run.
     - Unit tests test_stale_log, test_cut_log, test_failed_measure, test_garbled_number,
       test_missing_figure, test_empty_log, test_table.
   * - F5
     - A first stage built as the network's pole-zero times a pole at GBW/K reads 72.0 kHz where
       1/(1/NG(s) + 1/A(s)) gives 59.3 kHz.
     - low
     - Each amplifier is an integrator at its unity-gain frequency inside the network's own
       equation, R2 || Cf with Rg and the input pairs' capacitance at FB (read from the input
       stage's AC at 50 kHz), so the loops close as in the circuit.
     - Bandwidth, model against transistors: 63.0 / 65.0, 50.6 / 51.9 and 82.0 / 85.0 kHz.
   * - F6
     - A3's offset referred by 1/K rather than (1 + k)/(K k) reads its share 20 % low.
     - low
     - A3's input error enters its own equation, so the factor comes from the network.
     - Unit test test_offsets_referred: A1's offset reaches OUT times the gain, A3's times 1 + k.
   * - F7
     - The agreement budget is one-sided: a gain read 30 % low moves the model by 0.159 %.
     - low
     - The gains are read on the real loads at each corner, and model_gain is judged at each.
     - model_gain worst 0.0061 %.
   * - F8
     - A2's load level must follow from the network alone, vcm + (REF - vcm)/(1 + 2 k_b).
     - low
     - As proposed.
     - Unit test test_loads (0.4556 V at vcm 0.4 V).

The reader found the equivalent loads, the 10 ohm REF source (0.0004 % on the chord) and the noise
fit sound, and compiled a scratch module with the plan's parts in OpenVAF and ran it in ngspice.
It ran none of the project's benches, so CPU time was not part of its reading. The model bench
takes about one minute a corner.

Review of the first release
---------------------------

The signed-off first release was read again before the whole macro was drawn: a reading of the
drawn input stage from its built GDS and extraction, a run of the start-up bench against a bias
with its start-up removed, and a copy of the model with four deliberate changes run through the
model's tests and rows. Each finding is kept below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - 16
     - OUT1 and OUT2 were metal3 pins in the 10 um gaps between the amplifiers and the network,
       and VDD and VSS covered only A1's part of the rails, so the top level could not reach them
       without running over A1's MiM area. Each dummy of opamp_in was a PCell behind its own guard
       ring, so the outer active fingers faced a tap ring.
     - high
     - Every port reaches its cell's boundary on metal. In input_stage, OUT1 and OUT2 run up the
       gaps to the top edge (metal4 over the FB wire, metal3 at the edge), and VDD and VSS run the
       full width. In opamp_in each row of the input quad is one 12-finger PCell (dummy, five of
       one device, five of the other, dummy) in 23.75 um fingers, and each of the two load rows
       one 22-finger PCell with separator fingers wherever M3 meets M4 and dummies at the ends.
       The dummies that land on a drain or between S3 and S4 are in the schematic (MDP, MDN,
       MDL, MDS). The other drawn cells follow the same two rules.
     - signoff/ina.toml: DRC in both decks and LVS of all eight cells. opamp_in_gain 82.49,
       83.94 and 78.74 dB, input_stage_gain 24.916, 24.933 and 24.868 V/V at tt, ss and ff,
       against 82.5, 83.9, 78.7 dB and 24.92, 24.93, 24.87 V/V before. The dummies' capacitance
       lowers the mirror pole by 6 % (6.54 to 6.18 MHz at tt, block bench opamp_in_loop on the
       schematic), to 2.65 times the GBW.
   * - 17
     - bench/startup.sp measured settling against the core's own last sample. A bias with its
       start-up latch disabled stayed at 73 nV against 64.8 mV running, and the row read
       0.18 us, met, at tt and at ss, -40 C. The schematic's note that MSU alone makes the zero
       state impossible was wrong at -40 C, where the core stays off with MSU alone.
     - high
     - Settling is measured against the running level that the operating point finds, with a
       20 mV floor on that level (50 to 89 mV over the corners), in bench/startup.sp and
       bench/block/bias_startup.sp. The note was wrong and is mended; the circuit is unchanged,
       because the latch starts the core at every corner. The planted fault startup_latch_off
       ties MS's gate to VSS, a label slip that disables the latch.
     - startup row: 0, 0.014 and 0 us at tt, ss and ff. With startup_latch_off planted it reads
       90 us at ss_n40C_1v70, where the core stays off, and the fault is caught. The whole
       circuit's running level is 65.0, 50.4 and 89.2 mV of VR at tt, ss and ff.
   * - M2
     - The model was judged on its gain alone. A copy with TRIM0 and TRIM1 swapped, the white
       noise doubled, the flicker exponent forced to 1 and the input current's sign flipped
       passed the equation tests and both model rows.
     - high
     - Own rows hold the model to the transistors at each corner: input noise from 0.1 Hz to
       1 kHz within 5 %, the density at 0.1 Hz and at 1 kHz within 10 %, the -3 dB bandwidth
       within 5 %, the input offset at codes 10 and 50 within 5 uV and the input current within
       5 %. The equation tests use unequal trim weights and read the density at 1 Hz, 100 Hz and
       100 kHz and the input current's sign. The planted fault trim_bits_swapped swaps TRIM0 and
       TRIM1 in model/ina.va.
     - Own rows, model against transistors at tt, ss and ff: noise -0.56, -0.54 and -0.64 %;
       density at 0.1 Hz -4.01, -4.11 and -4.02 %, at 1 kHz -3.36, -3.45 and -3.34 %;
       bandwidth -3.75, -3.31 and -4.41 %; offset at code 10 +0.04, +0.03 and -0.12 uV, at
       code 50 -0.23, -0.28 and -0.15 uV; input current +0.08, +0.08 and +0.10 %; all met.
       trim_bits_swapped is caught by model_offset_code10 at -97.0 to -99.5 uV. Each of the four
       changes, compiled alone in a scratch copy of model/ina.va, fails one equation test
       (test_trim_single_bits, test_noise_density for the white level and for the exponent,
       test_input_current).
   * - M3
     - The model's noise was one power law fitted from 1 to 100 Hz. It read 7 % low at 0.1 Hz
       and 4 % low at 1 kHz at tt, and the new density rows would have had little margin.
     - medium
     - The white floor is still read above 10 kHz. The 1 Hz value and exponent are then fitted
       over the whole band, 0.1 Hz to 1 kHz, for the smallest worst relative error of the total
       density, so the error is spread over the band instead of growing at its ends.
     - The worst error of the fitted density over the band is 7.7, 7.9 and 7.5 % of the power
       at tt, ss and ff, shared between the band's ends and its middle. Unit tests
       test_noise_known_spectrum, test_noise_curved_spectrum_spread, test_noise_band_not_covered.
   * - M4
     - The 0.1 to 10 Hz record came from seed 1 alone, which sits at the low end of 40 seeds
       (largest peak to peak 6.39 uV against a mean of 7.05 uV over seeds 1 to 40).
     - low
     - ``make records-noise`` records 20 fixed seeds (1 to 20) at each corner, four transients at a
       time, and gives the largest peak to peak, the mean of each record's largest and the mean
       over every window.
     - ``make records-noise``, 20 seeds at each corner: largest peak to peak 8.07, 7.74 and
       9.09 uV at tt, ss and ff, mean of each record's largest 7.18, 6.87 and 8.26 uV, mean over
       every window 5.79, 5.31 and 6.37 uV.
   * - M5
     - ``make records-trim`` printed the steps and monotonicity but passed any transfer.
     - low
     - The record fails on a transfer that turns back or on a step outside 50 to 150 uV, and
       names the code.
     - Unit tests test_transfer_turning_back_fails and test_step_outside_limits_fails (both
       directions of the transfer, both ends of the window). ``make records-trim``: monotonic at every corner, steps of 93.9
       to 100.8 uV, passed.
   * - M6
     - The flicker extraction's triode points are fixed gate voltages by device name, and one
       refused fit (a current span under two to one) lost the whole datasheet table.
     - low
     - A refused row is kept apart with its reason, every other row is still fitted and written
       to build/flicker/coefficients.csv, and the run fails without rewriting
       doc/flicker_table.rst. The triode points stay gate voltages.
     - Unit test test_one_refused_row_keeps_the_others.
   * - M7
     - Read after the macro was drawn: the datasheet said bias currents settle by the ramp's
       end, six steps find the nearest code, and the held code bounds every part.
     - low
     - It now says what each figure is.
     - Documents only.

Whole macro
-----------

Every cell is drawn in Magic (``layout/*.tcl``, ``make layout``), and the top cell ina places them
as one macro of 805.8 by 456.0 um (367 458 um2, ina.area_um2), with its pins on the boundary and a
LEF abstract that Magic writes beside the GDS (build/layout/ina.lef). signoff/ina.toml holds every
drawn cell and ina to zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match
and the LEF, with one row on each block alone and one on ina alone. In signoff/sicflicker.toml every
leaf cell is simulated from its layout, extracted with capacitance, so every row of the
specification is now judged on the whole amplifier extracted. The two SPICE levels above the cells,
input_stage and ina, keep estimated loads for their own routes alone.

.. figure:: ina.png

   The drawn macro: the input stage (A1, the gain network, A2) and the difference network along
   the top, the two trim cells under A1 and A2, A3 on the bias at the lower right, and the room for
   the clock logic between the trim cells.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Cell
     - Outline (um)
     - Matching
   * - input_stage
     - 631.3 x 186.0
     - A1, the gain network and A2 flipped. Each row of A1's input quad is one 12-finger PCell
       with a dummy finger at each end; the load mirror rows carry separator and end dummies.
   * - diff_network
     - 143.5 x 166.8
     - 42 units in one row at one pitch and orientation, R3a with R3b and R4a with R4b in groups
       of ABBA about one centroid, a dummy at each end.
   * - opamp_out
     - 287.0 x 183.0
     - Pair as 18 fingers of 20 um, ABBABAAB, with a dummy finger at each end. The mirror is one
       7-finger PCell with dummies at its ends and between M3 and M4.
   * - bias
     - 222.0 x 39.0
     - The nfets that NG gates share one 26-finger row (M1 among M2A to M2D about one centroid,
       the sinks in the same row, dummies at the ends and between sources).
   * - trim_dac (two)
     - 188.0 x 209.0
     - One row of 220 res_high_po_0p35 segments (a unit is four) with two dummies at each end,
       ladder B the mirror image of ladder A. The aux pair interleaved MAP MAN MAN MAP with dummy
       end fingers.
   * - ina
     - 805.8 x 456.0
     - 12 um VDD and VSS straps on metal5 along the top and bottom.

The cells alone take 281 200 um2, so the macro misses the architecture's budget of 250 000 um2
before any routing. The first floorplan, with A3 beside the difference network, took
1102.8 x 452.0 um (498 479 um2); the second stands A3 on the bias under the difference network.
The trim cells' ladders alone take 47 200 um2. The miss is listed in signoff/pending.

The table compares each top-level route's capacitance in the extracted macro with the estimate
that the SPICE level first carried, from ``signoff extract signoff/ina.toml`` at the commit of the
run below: each net's capacitance in the extracted ina (or input_stage) less what the cells' own
extractions carry on their ports. The SPICE levels and the loop bench now carry these extracted
figures as their estimates.

.. list-table::
   :header-rows: 1
   :widths: 18 34 18 30

   * - Level
     - Nets
     - First estimate (fF)
     - Extracted route (fF)
   * - input_stage
     - OUT1, OUT2
     - 3
     - 11.5, 11.5
   * - input_stage
     - FB1, FB2
     - 3
     - 0.5, 0.5
   * - ina
     - OUT1, OUT2
     - 30
     - 51.0, 45.1
   * - ina
     - POS, NEG
     - none
     - 82.7, 65.4
   * - ina
     - OUT
     - none
     - 33.0
   * - ina
     - REF
     - none
     - 142.1
   * - ina
     - INP, INN
     - none
     - 20.4, 78.3
   * - ina
     - IB_A1, IB_A2, IB_A3
     - none
     - 80.0, 42.5, 31.2
   * - ina
     - IB_TRIM1, IB_TRIM2
     - none
     - 88.8, 53.9
   * - ina
     - TRIMP1, TRIMN1
     - none
     - 7.3, 8.4
   * - ina
     - TRIMP2, TRIMN2
     - none
     - 31.0, 26.5

The routes that matter most are the ones that the first estimates did not carry. POS and NEG run
about 560 um from the difference network round A3's top to its inputs, and their 83 and 65 fF
cost A3 0.4 degrees of margin at ff (60.7 to 60.3 degrees, loop bench at ff_125C_1v90 before and
after the estimates). INN runs 58 fF more than INP, because it crosses to A2's side; against the
bridge's 500 ohm source that is a pole in the GHz range. The 30 fF first given to OUT1 and OUT2
was low by half.

The rows of signoff/sicflicker.toml, whole macro extracted, against the first release (input
stage extracted, the other cells schematic, CI run at commit 4737c3c):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, first release / whole macro
     - tt_027C_1v80
     - ss_n40C_1v70
     - ff_125C_1v90
   * - Gain in transient, vcm 0.4 and 0.65 V (V/V)
     - 99.61 to 99.62 / 99.61 to 99.62
     - 99.57 to 99.58 / 99.57 to 99.58
     - 99.65 to 99.71 / 99.65 to 99.70
   * - Input noise, 0.1 Hz to 1 kHz (uVrms)
     - 1.55 / 1.55
     - 1.42 / 1.42
     - 1.69 / 1.69
   * - Offset before trim, 3 sigma about the mean (mV)
     - -1.37, 1.39 / -1.35, 1.15
     - -1.36, 1.40 / -1.30, 1.13
     - -1.41, 1.37 / -1.42, 1.18
   * - Residual after a 27 C trim, largest (uV)
     - 50.2 / 48.9
     - 48.0 / 49.4
     - 48.7 / 46.8
   * - Same code at -40 C, largest (uV)
     - 69.5 / 91.5
     - 71.2 / 93.0
     - 79.8 / 87.5
   * - Same code at 125 C, largest (uV)
     - 94.6 / 92.4
     - 79.3 / 82.7
     - 102.9 / 116.2
   * - Gain error, 30 samples (%)
     - -0.56 to -0.21 / -0.54 to -0.23
     - -0.61 to -0.25 / -0.58 to -0.27
     - -0.47 to -0.12 / -0.44 to -0.14
   * - Bandwidth into 10 pF (kHz)
     - 65.0 / 65.1
     - 51.9 / 52.2
     - 85.0 / 85.1
   * - CMRR at DC, worst of 30 samples (dB)
     - 88.2 / 85.9
     - 85.1 / 85.9
     - 81.4 / 80.5
   * - Trim term over the common mode, largest (uV)
     - 1.7 / 1.4
     - 1.7 / 1.9
     - 1.7 / 0.9
   * - Trim term at codes 0 and 63 (uV)
     - -6.9 / -6.7
     - -10.9 / -10.6
     - 4.0 / 4.1
   * - Supply current (uA)
     - 270.9 / 271.5
     - -
     - -
   * - pm_a1 and pm_a2 (deg)
     - 74.3 / 73.6
     - 75.6 / 75.0
     - 72.6 / 71.8
   * - pm_a3 (deg)
     - 66.0 / 65.0
     - 68.9 / 67.9
     - 60.9 / 60.3
   * - model_gain (%)
     - 0.0053 / 0.0053
     - 0.0061 / 0.0061
     - -0.0039 / -0.0038
   * - model_gain_error (%)
     - -0.38 / -0.38
     - -0.42 / -0.42
     - -0.30 / -0.30

The cmrr_trim_term figure of the first release is the worst over the three corners. The startup
row is left out, because its measure changed (finding 17): it now reads 0, 0.014 and 0 us.

Four figures move by more than 10 %, and each is a 30-sample statistic. The extracted cells draw
threshold mismatch for each finger (A3's pair has 16 devices where the schematic has two, and the
bias, trim and load rows likewise), so the same seeds give other samples. The offset sigma went
from 0.46 to 0.42 mV at tt and its mean from about 0 to -0.10 mV, against a standard error of
0.08 mV for the mean of 30 samples and a scatter of about 13 % for the sigma. Without mismatch the
whole circuit reads -21.3 uV at code 32 (bench trim_transfer at tt in the ``make plots`` run at
commit da3111f), about A3's own offset over 20. That moves the upper
3-sigma end from 1.39 to 1.15 mV. The largest residual at -40 C and at 125 C with the 27 C code
held is the largest temperature drift among the samples, and it moves with them (69.5 to 91.5 uV
at -40 C at tt, 102.9 to 116.2 uV at 125 C at ff, against the 300 uV limit). The trim term moves by
0.2 uV at most. Every figure that is not sampled moves by 1.5 % or less. The margins lose about
one degree to the top-level routes that the estimates now carry.

Once a cell is simulated from its layout, a planted fault in it must patch its layout script, so
the circuit faults moved there. In the run above every fault was caught:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Slip
     - Caught by
   * - startup_latch_off
     - MS's gate on Y instead of X in layout/bias.tcl
     - startup: 90 us at ss_n40C_1v70
   * - miller_tabs_open
     - three of A3's six Miller top plates drawn without their metal4 tab
     - pm_a3: the floating plates leave the whole circuit without an operating point at every
       corner, so the loop bench finds no crossover and the row has no value. On A3's own loop
       bench at tt the same cell reads 45.2 degrees.
   * - fault_circuit_model
     - IN1 dropped onto two of R3b's four units in layout/diff_network.tcl
     - model_gain_error: +5.10 to +5.25 %
   * - trim_bits_swapped
     - TRIM0 and TRIM1 swapped in model/ina.va
     - model_offset_code10: -97.0 to -99.5 uV
   * - flicker_slope_sign
     - the slope's sign swapped in the flicker spectrum fit
     - unit test test_rising_spectrum_rejected
   * - quad_drain_swapped (signoff/ina.toml)
     - one diagonal of A1's input quad on the TRIMP track instead of TRIMN
     - LVS of opamp_in
