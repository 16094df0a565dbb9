* sicflicker instrumentation amplifier

.include input_stage.spice

.subckt ina VDD VSS INP INN REF OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
XIN VDD VSS INP INN OUT1 OUT2 IB_A1 IB_A2 TRIMP1 TRIMN1 TRIMP2 TRIMN2 input_stage

* difference amplifier A3, with the estimated load of the routes to it
XDIFF OUT1 OUT2 NEG POS OUT REF VSS diff_network
Cw_out1 OUT1 VSS 30f
Cw_out2 OUT2 VSS 30f
XA3 VDD VSS POS NEG OUT IB_A3 opamp_out

* bias and offset trim of A1
XBIAS VDD VSS IB_A1 IB_A2 IB_A3 IB_TRIM1 IB_TRIM2 bias
XTRIM1 VDD VSS REF INP IB_TRIM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMP1 TRIMN1 trim_dac

* A2 carries the same trim cell held at code 32, so that both amplifiers see the
* same load and their common-mode errors cancel
XTRIM2 VDD VSS REF INN IB_TRIM2 VSS VSS VSS VSS VSS VDD TRIMP2 TRIMN2 trim_dac
.ends ina
