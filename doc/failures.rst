Design failures
===============

Each failure met while the first cut was designed, with its cause and its fix. Figures are from
schematic simulations with the kit's models.

Amplifiers
----------

Inverting INP
   With the mirror diode on M1's drain, INP was the inverting input. The diode was moved to M2's
   drain, so TRIMP is the first-stage output and TRIMN the diode node.

Long-L tail not flat enough
   In the kit's binned models a single long-L tail changed by 1 to 2 % as the input common mode
   moved over its range at ss, -40 C. The tail was cascoded, with a resistor-set cascode bias.

Tail at 34.6 uA instead of 40 uA
   The bias diode and the tail saw different drain voltages. A replica cascode was added on the
   diode side.

Input pair at the edge of saturation
   With the bulk of the input pair at its common source, the pair sat about 90 mV from saturation
   at ff, 125 C and vcm 0.4 V on the degenerated, cascoded load, which gave 48 dB of first-stage
   CMRR and 65 dB of loaded gain. The n-well of the pair was tied to VDD, which raises the pair's
   source by the body effect (402 mV of pair Vsd at that corner in the block bench).

Load flicker noise
   Undegenerated nfet_01v8_lvt loads small enough for the mirror pole gave about 13 times the load
   noise share. The loads were degenerated with res_high_po; the first cut used about 8 kohm,
   which also brought the load's offset share near 0.16 mV. The sizing step later set the
   resistor by headroom (see Degeneration limited on one side only), at 4.94 kohm.

Load mirror at the triode edge at ff
   With 8 kohm of degeneration, a five-unit cascode bias string left M3 and M4 at the triode
   edge at ff (A2 at 69.7 dB), and seven units fixed it. With the 4.94 kohm that the sizing step
   now sets, the string went back to five units, with which the block bench opamp_in_dc reads
   92.4 dB of CMRR at ff.

Nulling resistor too large
   An 8 kohm nulling resistor put a zero at 1.4 MHz and pushed the unity-gain crossing to 4 to
   8 MHz. It is 3 kohm now.

A3 margin lost to its input capacitance
   A 300/5 input pair on R3 and R4 (52 kohm) cost about 17 degrees of margin. The pair is 160/4.

Flicker sizing against the kit's models
---------------------------------------

Model bin width
   A device wider than 1010 um gave "could not find a valid modelname", because the bin is chosen
   by the total width, fingers or not. Each instance is kept at 1000 um or less.

Kf depends on W
   The kit's flicker model scales with W as well as L, so a Kf taken at one geometry mispredicts
   another. Coefficients are extracted over a W by L grid and again at the chosen geometry.

Plain-load sizing misses the mirror pole
   Sized as undegenerated loads, the load budget asked for about 4800 um2 a device, which put the
   mirror pole at 1.5 MHz, below three times the GBW.

Degeneration limited on one side only
   The sizing step first limited the source resistors by the diode side's headroom alone and
   asked for a resistor that left no room on the output side, where the load and its cascode
   must fit below the second stage's Vgs at ff, 125 C. It now takes the smaller of the two
   limits; the output side binds, at 4.94 kohm.

Load capacitance at the wrong drain voltage
   The load devices were simulated for their capacitances at a drain voltage unlike the
   mirror's, so the estimated mirror pole missed part of Cgd. The sizing step now biases each load at
   its own Vds and counts Cgd at the diode node.

Gate sweep capped at the well
   A gate sweep of the lvt pair capped at the n-well voltage stopped short of the current it was
   asked for, and the measure that looked for that current failed. The sweep reaches past the
   well now.

Pole rule that no size meets
   The plan's rule of a mirror pole at three times the GBW could not be met together with the
   noise and offset budgets by any load in the grid. The sizing step reports the pole that it
   reaches; the schematic has 2.5 to 2.8 times the GBW and the margins are met with it. The miss
   is kept in the design review.

Bias
----

Latch start-up powered up already done
   Without steering capacitors the start-up latch powered up in its done state, so the kick never
   fired and every current stayed in the pA range. MiM capacitors from X to VDD and from Y to VSS
   set the latch during the supply ramp.

Operating point with the bias off
   With the latch alone, a plain operating point found the bias off. A small nfet from PG to NG
   (MSU) leads the operating point to the running state and carries under 0.1 nA once the core
   runs. It does not make the zero-current state impossible (see MSU alone at -40 C).

MSU alone starts too slowly
   Used in place of the latch, MSU injected 0.3 nA at ss, -40 C, 1.7 V, and the outputs were still
   at 0.13 nA after 100 us. The latch gives the power-up kick, and MSU only helps the operating point.

MSU alone at -40 C
   The schematic's note said that MSU makes the zero-current state no DC solution. A run with the
   latch disabled showed the core staying off at ss, -40 C, 1.7 V (5.5 uV on VR against 50.3 mV
   running), so the note was wrong there. The circuit is unchanged, because the latch starts the
   core at every corner, and the note now says that MSU helps the latch and that the latch starts
   the core.

Start-up row that a dead bias passed
   The startup bench took its 1 % band about the core's own last sample, so a core that never
   started settled at once on its zero level: 0.18 us, met, with the latch disabled. The bench
   now takes the band about the running level that the operating point finds, and a running
   level under 20 mV reads the whole run. The planted fault startup_latch_off (MS's gate on Y)
   then reads 90 us at ss_n40C_1v70 against 0 us on the good cell.

Trim DAC
--------

Mid-level divider moves the aux gates
   A single ladder towards a REF/2 level moved the OUTN-side gate by 130 mV with code and put the
   aux pair in triode at ff, 125 C. Two complementary ladders keep both gates at REF/2.

Aux pair reversed at ff
   With the aux gates at a fixed fraction of REF, the aux pair's drain on the TRIMN side sat
   0.68 V above its source at ff, 125 C and vcm 0.4 V, so the pair ran reversed. The gates now
   follow the input common mode (see Trimmed CMRR below).

Trimmed CMRR fell with the trim
   With the aux gates at a fixed level, the correction current changed with the input common
   mode while A1's gm followed it, and a sample trimmed by more than about 1.5 mV lost up to
   26 dB of CMRR in a prototype run. The gate ladders' midpoint is now driven by a common-mode
   follower from A1's own input (a pfet_01v8_lvt at A1's density), and the aux tail is cascoded.

Trim term at the ends of the code range
   The common-mode follower has a gain of about 0.69 (body effect in MFP, whose well is at VDD,
   and in MFN), so at codes 0 and 63 the correction still moves by about 35 uV over the input
   common-mode range at ss, -40 C and by about 32 uV at ff, 125 C, against the 15 uV that the
   CMRR budget leaves it. The cmrr_trim_term row holds on its 30 samples only because their codes
   lie within 19 to 42. Two attempts were run on the whole circuit at codes 0, 32 and 63. With
   the bodies of MFP and MFN tied to their sources, the term at ss fell to about 4 uV, but at ff
   it rose to about 43 uV. With MFP's body alone at its source, it was 28 uV at ss and 66 uV at
   ff. At ff the term therefore does not come from the follower's gain alone, and the follower is
   unchanged. The case stays open.

Asymmetric load of A1 and A2
   Only A1 carried the trim DAC, so A1 and A2 saw different loads at their first-stage outputs,
   and the nominal CMRR at ff, 125 C was 59 dB. A twin trim_dac held at code 32 now loads A2 the
   same way (90 dB nominal at ff after the fix).

Benches
-------

Measures on expressions
   A .meas on v(out,ref) found no vector. The benches compute differences in .control and measure
   the vector.

Vectors behind new plots
   Vectors made with let are not visible from the plot of the next analysis. The benches name the
   earlier plot ({$plot}.name) or keep state in the const plot.

Trim bench rejected a good run
   The trim command bench took any log line that ended in "failed" for an error, so ngspice's
   "Warning: Dynamic gmin stepping failed", which it prints on the way to a good operating
   point, voided the run. Warnings and notes are no longer read as errors; an aborted
   operating point still is, and tests/test_trim_bench.py holds both.

Start-up figure below zero
   A core that is within 1 % before the supply ramp ends gave a negative settling time, which a
   row with a lone maximum must not pass on. The bench now reports 0 us for it and prints the
   time from the ramp's start beside it.

Common-mode step read as a margin
   The first common-mode step bench took the damping of a second-order loop from the overshoot of
   the output common mode and read 29 degrees. The overshoot is R2 || Cf against the capacitance
   at FB, a closed-loop zero, and the output then settles without ringing. The bench now reports
   the swing back below the final value against the overshoot, which is what ringing would show.

Trim DAC, second cut
--------------------

Aux tail at the triode edge
   The aux pair's tail was four pfet_01v8 units (W 10, L 4) under a two-unit cascode bias, and the
   common-mode follower held the pair's source about 50 mV above A1's. At ss, -40 C, 1.7 V and vcm
   0.65 V the lower tail device kept only 13 to 16 mV between Vsd and Vdsat over 30 samples. The
   tail is now A1's tail over 10 (pfet_01v8_lvt at A1's lengths and density, with a copy of A1's
   reference) under two and a quarter units of cascode bias, and the aux gates sit at VCM. The
   headroom deck reads 58 to 72 mV there over 30 samples (aux_tail_margin_mv). With low resistors at
   the same corner the worst of 30 samples was 45.7 mV (see the next entry).

Aux tail margin at low resistors
   The cascode bias is the bias current times a resistor string, and the bias current goes as
   1/R squared, so the bias voltage goes as 1/R. At ss, -40 C it is about 162 mV with low
   resistors and 134 mV with high ones, and the samples' spread of bias current moves it about
   12 mV more. Under two and a quarter units MT was the device at the edge with high resistors
   (58.0 mV) and MTC with low ones (45.7 mV). Two and an eighth units (RC3 L 18) even them out:
   the worst of 30 samples is 52.4 mV at ss_n40C_1v70 and 52.5 mV at ss_n40C_1v70_rclow. A tail
   of twice the width would give about 11 mV more, but it halves the tail's current density and
   breaks its copy of A1's tail, which keeps the trim term small over the common mode.

Trim term at the ends of the code range, third attempt
   The correction is set by the ratio of the aux pair's gm to A1's, and in weak inversion both scale
   with 1/n, the slope factor that the well-to-source voltage sets. Over vcm 0.4 to 0.65 V A1's
   source moved by 0.83 of the common mode, the follower's output by 0.69 and the aux source by
   0.55, and the follower's level shift had opposite signs at ss and ff (+50 to +130 mV against -80
   to -160 mV), so the two slope factors drifted apart at every corner. The follower is removed. The
   gate resistors' midpoint is tied to VCM, A1's own input, so the aux pair sits at A1's gate
   voltage and its source within 9 mV of A1's TAIL, and the aux tail copies A1's, so that the two
   tail currents also change alike. On the whole circuit at codes 0 and 63 against code 32
   (schematic, no mismatch, a deck kept outside the project that repeats the cmrr bench's measure at
   fixed codes) the term went from -33.2/+32.3, -35.9/+35.0 and -32.2/+31.9 uV to -7.1/+6.9,
   -11.3/+10.9 and -3.7/+4.2 uV (tt, ss, ff), within the 15 uV budget. The VCM pin now carries the
   ladders' common-mode current, the same at INP and INN: each trim cell takes up to 0.37 uA from
   its input at vcm 0.65 V and returns up to 0.09 uA at 0.4 V. The rest of the term comes from the
   aux pair's compression at 32 mV of gate difference, which also moves with n. A pair twice as wide
   at half the gate step read +-4 uV at ss, and it was not taken because it doubles the aux current
   and the aux pairs' share of the offset.

Layout
------

Resistor widths the generator cannot draw
   The first cut used res_high_po at W 2 and W 6. Magic's generator draws res_high_po only at
   0.35, 0.69, 1.41, 2.85 and 5.73 um, each with a model of its own. The drawn cells moved to
   res_high_po_2p85 (L 143 for the 16.4 kohm unit, L 25 for the nulling resistor) and
   res_high_po_5p73 (L 86 for the degeneration), with the unit counts kept. The sizing step offers
   only the drawn widths now, and its first pass stopped at 0.35 um, where no length fits the
   minimum, and placed no source resistor at all. It now passes over a width that is too narrow.
   With 5.73 um the resistor's offset share rose to 0.076 mV, and the loads grew from 375 to 380 um.

Latch-up tap distance in wide pfet cells
   Single PCells of 100 um fingers (MTC with 16 fingers, M7C with 12) left p diffusion more than
   15 um from an n-tap (Magic's LU.3). MTC is drawn as four cells of four fingers and M7C as two of
   six, so no finger is far from a ring.

Abutted PCells of different heights
   Guard rings of abutted devices of different heights misaligned their contacts on the shared
   ring (licon.2, li.3, difftap.3). Such devices stand 0.5 um apart, their rings are joined on
   locali and the n-well is painted across the gap.

Notches in the shared ring metal
   Each abutted cell's ring metal1 left a notch at every joint (met1.2). One continuous metal1
   strip now covers each shared ring.

Wide dummy ties
   Solid metal1 blocks tying the dummies' terminals were wider than 3 um and set off the wide-metal
   spacing rule (met1.3). Narrow bars over the gate contacts reach out to the ring instead.

Top-plate tap too close to the plate
   A metal4 tap of a Cf top plate started 0.395 um from the plate's wide metal4, under the 0.4 um
   rule. It starts 0.445 um away.

FB1 and FB2 cross
   With the two Rg units end for end, FB1 and FB2 must cross once, and a mirror-symmetric network
   cannot avoid it. The crossing is at the bottom of the cell on two metal3 lines 2.5 um apart in
   height, the only place where the cell is not a mirror image.

OUT and INN cross between the cells
   A1's INN port lies below its OUT port, and the network's FB1 port above its OUT1 port, so the two
   routes of each amplifier must cross in the gap. The first input_stage routed both on metal3 and
   shorted FB1 to OUT1 (LVS). The INN jog is on metal4 now, nearer the amplifier.

Generated devices rescaled when read back
   The first input_stage read opamp_in and gain_network from their .mag files. Their generated
   devices were read only when the top was written, after the internal grid had been scaled, and
   came out with broken contact arrays (thousands of licon and mcon errors in A1 and A2, and extra
   devices in LVS). The top now reads both cells from their GDS with gds readonly, so they are
   written exactly as drawn.

Layout of the other cells
-------------------------

Ratio difference read four times too high
   The first diff_network_ratio deck printed 100 (R4a/R3a - R4b/R3b), a difference of two ratios
   near 4, and read 1.23 % at 3 sigma. It now prints the difference in percent of the mean ratio,
   0.307 % over 30 samples on the drawn network.

Pair ring against the cascode ring
   A3's 40 um pair PCell abutted the 100 um MCBC and shared one ring side whose contacts lay on
   another pitch (licon.2). The pair stands 0.5 um apart, with its ring joined on local
   interconnect and the n-wells merged.

Latch-up distance in A3's pair and M6
   A 10 x 40 um pair left its middle diffusion more than 15 um from an n-tap (LU.3), and M6 as one
   8-finger PCell was too wide (LU.2). The pair is now eight 20 um fingers a device, laid ABBABAAB
   with a dummy finger at each end, and M6 is two PCells of four fingers.

Vias without cuts
   In the bias cell, vias drawn with cut areas of 0.15 to 0.2 um got no cuts, because Magic needs at
   least 0.26 um for via1, 0.28 um for via2 and 0.32 um for via3. Every NG gate was open (LVS saw 61
   nets), and the start-up nfets' sources reached VSS only through the substrate. The cuts are now
   0.3 um for via1 and via2 and 0.4 um for via3.

R1 length from another model set
   R1 moved from W 2 to res_high_po_1p41. Its length was first fitted with the kit's .lib and came
   out at L 54.88, which set 2.8 % more current, because signoff loads the kit's combined models,
   where the plain and the 1p41 resistor differ. Fitted on signoff's own models it is L 56.05
   (13187 ohm, the value of W 2 L 80).

MiM tap and metal3 area in the bias cell
   The top-plate via pads sat within 1.34 um of the capacitors (capm.11, capm.2b), and the via-stack
   pads were under metal3's minimum area (met3.6). The capacitors moved 0.5 um up and the pads are
   0.7 x 0.7 um.

Notches on one metal2 track
   In trim_dac, via patches on one metal2 track left 0.005 um notches (56 met2.2 errors). The risers
   moved 0.9 um from the drops.

Latch-up distance in the trim cell's top band
   The 20 um fingers of the tail and cascode-bias devices lay more than 15 um from an n-tap (LU.3).
   A second n-tap strip runs above their gate contacts, joined to VDD at its left end.

Risers shorted to the rails they cross
   A riser with a via at both ends would have joined TRIM, VCM, OUTP and OUTN to the rails that it
   crosses. Each riser now takes the list of heights where it has a via.

Latch-up distance in the merged input rows
   With each row of A1's quad as one PCell of 47.5 um fingers, and the rings between the old dummy
   PCells gone, diffusion lay more than 15 um from any tap (LU.2, LU.3), because those rings had
   been the taps. Each row became two rows of 23.75 um fingers, with their stripes carried straight
   across the shared ring and the gates taken out on the far sides, and the cell grew 3 um.

Dummies on a drain
   With five fingers a side, the two halves of a quad row share only the tail stripe, so each end
   dummy lands on a drain, and the load's separators stand between S3 and S4. LVS keeps a dummy
   whose terminals are not all on one net, so these are in the schematic (MDP, MDN, MDL, MDS).

PCell box without gate contacts on one side
   A row whose gate contacts are on one side only has a shorter fixed box, and placing the rows at
   the symmetric pitch overlapped their rings (difftap.3, licon.2, nwell.2a). Each row is placed at
   the top of the previous row's box.

Ring straps too close to the via pads
   The side straps of the input rows stood too close to the via pads on the end stripes, and the
   two load rows' side metal left a notch where they meet (m1.2). The straps lie exactly on the
   ring's metal, and one strap spans both load rows.

Pins labelled on the strap above them
   The shared pin procedure gave its label a font, and Magic then puts a label on the topmost metal
   under it. In ina the TRIM pins lie under the metal5 VSS strap, so they were labelled on VSS and
   LVS reported VSS and TRIM0 to TRIM5 shorted. The procedure now names the label's layer, and every
   cell was rebuilt with it.

Schematic faults that no longer reach the simulation
   Once A3 and the difference network were simulated from their layout, the planted faults that
   patched their schematics (three Miller units shorted, one R3b unit hanging) changed only the LVS
   source, and would have failed LVS instead of pm_a3 and model_gain_error. Both faults now patch
   the layout scripts: three Miller top plates without their metal4 tab (pm_a3 45.2 degrees in the
   block loop bench at tt) and IN1 dropped onto two of R3b's units (ratio_b 8).

Macro over its area budget
   The cells alone take 281 200 um2 against the architecture's 250 000 um2 for the whole macro. The
   first floorplan, with A3 beside the difference network, took 498 479 um2 with two large empty
   areas in its lower row; standing A3 on the bias under the difference network gave 367 458 um2.
   No placement of these cells meets the budget, and the area stays open in signoff/pending.

Fault caught by a missing operating point
   Three of A3's Miller top plates left without their tab float, and in the whole circuit the
   operating point then finds no solution at any corner, so pm_a3 has no value and signoff counts
   the fault caught. A3's own loop bench converges on the same cell and reads 45.2 degrees.

Probe lost under a layout fault
   With the bias drawn and a layout fault planted, LVS no longer matches and the extracted nets keep
   Magic's own names, so the startup bench's probe of VR found no vector and the run failed instead
   of the row. VR is labelled on its riser in the bias layout.

Model
-----

Open-loop gain read without its sign
   The first estimate of the gain error from each amplifier's open-loop gain in dB, read in the
   closed loop at 0.1 Hz, was right at tt and ss and 0.12 % off at ff. At 125 C A3's common-mode
   gain, driven by the tenth of OUT that the network puts on A3's inputs, outweighs its
   differential gain, so A3's input error has the opposite sign to its output, and the dB figure
   drops that sign. The model now takes each amplifier's signed input error against its output
   level, read by .op on its real load.

A2's unity-gain frequency of 1e16 Hz
   A2's input source in the amplifier deck had no AC magnitude, so the gain at 100 kHz divided by
   a zero input. Its input now carries AC 1 like A1's.

Noise totals not in the expected plot
   In the model's deck the .noise totals did not land in the plot named noise2, where the
   transistor deck finds them. The compare measure reads them from the plot that the analysis
   leaves current.

Slow trim code sweep
   The 64 codes, swept as a DC sweep of a code voltage that set the bits through B sources, took
   6 minutes at one corner, because every point needed gmin stepping. Every .op of the full
   amplifier deck needs it too (about 1.3 s each). The codes now run as 64 .op points on a deck
   of the bias cell, A1 and its trim cell alone, in about 35 s.

Reserved word
   OpenVAF refuses 'edge' as a variable name, since it is a Verilog-A keyword.

A3's error slope read as a positive loop
   The parameter reader first refused any amplifier whose input error falls with its output. A3,
   read on its network at ff, has a slope of -1.15e-4 per volt, which the network's feedback of
   one fifth still holds, so the reader now compares the slope with the bench's own feedback.

Records and plots
-----------------

Linearity deck held INN at the previous point
   The sweep negated a level kept in an earlier plot, which ngspice read stale, so INN lagged one
   point behind INP. The negated level is now a vector of the current plot.

Noise spectrum in the wrong plot
   ngspice numbers its plots across analyses, so after an earlier .noise the spectrum was not in
   noise1. The records step back to the previous plot after the analysis, and the noise bench's
   second sweep names noise3.

Glitch at the start of the noise record
   The record's first output sample fell inside the supply ramp and carried a 143 uV
   input-referred step, which the ideal band-pass spread over the whole record (0.48 % error
   against the input). The PWL starts one sample late, and the error is 0.009 %.

Vector assigned into an older plot
   In the trim transfer deck, a let into a vector of the first plot from a later one created no
   vector, and every figure after it was void. The vector is made in the first plot and set by
   index, as the block bench trim_dac_code does.

Offset samples in the values table
   The offset bench's row is a 3-sigma statistic, so the values table holds one line for it, not
   one a sample. The plot script reads each sample's figure from its own run log.
