* sicflicker instrumentation amplifier

.include input_stage.spice

.subckt ina VDD VSS INP INN REF OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
XIN VDD VSS INP INN OUT1 OUT2 IB_A1 IB_A2 TRIMP1 TRIMN1 TRIMP2 TRIMN2 input_stage

* difference amplifier A3
XDIFF OUT1 OUT2 NEG POS OUT REF VSS diff_network
XA3 VDD VSS POS NEG OUT IB_A3 opamp_out

* bias and offset trim of A1
XBIAS VDD VSS IB_A1 IB_A2 IB_A3 IB_TRIM1 IB_TRIM2 bias
XTRIM1 VDD VSS REF INP IB_TRIM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMP1 TRIMN1 trim_dac

* A2 carries the same trim cell held at code 32, so that both amplifiers see the
* same load and their common-mode errors cancel
XTRIM2 VDD VSS REF INN IB_TRIM2 VSS VSS VSS VSS VSS VDD TRIMP2 TRIMN2 trim_dac

* wire estimates of the top-level routes, from the drawn macro's extraction: each net's capacitance
* in the extracted ina less what the cells' own extractions carry on their ports
Cw_out1 OUT1 VSS 51f
Cw_out2 OUT2 VSS 45f
Cw_pos POS VSS 83f
Cw_neg NEG VSS 65f
Cw_out OUT VSS 33f
Cw_ref REF VSS 142f
Cw_inp INP VSS 20f
Cw_inn INN VSS 78f
Cw_ib_a1 IB_A1 VSS 80f
Cw_ib_a2 IB_A2 VSS 43f
Cw_ib_a3 IB_A3 VSS 31f
Cw_ib_trim1 IB_TRIM1 VSS 89f
Cw_ib_trim2 IB_TRIM2 VSS 54f
Cw_trimp1 TRIMP1 VSS 7f
Cw_trimn1 TRIMN1 VSS 8f
Cw_trimp2 TRIMP2 VSS 31f
Cw_trimn2 TRIMN2 VSS 27f
.ends ina
