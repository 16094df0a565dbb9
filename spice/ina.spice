* sicflicker instrumentation amplifier

.include input_stage.spice

.subckt ina VDD VSS INP INN REF OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
XIN VDD VSS INP INN OUT1 OUT2 IB_A1 IB_A2 TRIMP TRIMN input_stage

* difference amplifier A3
XDIFF OUT1 OUT2 NEG POS OUT REF VSS diff_network
XA3 VDD VSS POS NEG OUT IB_A3 opamp_out

* bias and A1 offset trim
XBIAS VDD VSS IB_A1 IB_A2 IB_A3 IB_TRIM bias
XTRIM VDD VSS REF IB_TRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMP TRIMN trim_dac
.ends ina
