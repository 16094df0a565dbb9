* sicflicker input stage
* A1 and A2 around the shared gain network, the block that is drawn

.subckt input_stage VDD VSS INP INN OUT1 OUT2 IB_A1 IB_A2 TRIMP TRIMN
XA1 VDD VSS INP FB1 OUT1 IB_A1 TRIMP TRIMN opamp_in
* A2 is not trimmed, so its trim nodes stay internal
XA2 VDD VSS INN FB2 OUT2 IB_A2 A2_TRIMP A2_TRIMN opamp_in
XGAIN OUT1 FB1 FB2 OUT2 VSS gain_network
.ends input_stage
