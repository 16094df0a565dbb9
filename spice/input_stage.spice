* sicflicker input stage
* A1 and A2 around the shared gain network, the block that is drawn

.subckt input_stage VDD VSS INP INN OUT1 OUT2 IB_A1 IB_A2 TRIMP1 TRIMN1 TRIMP2 TRIMN2
XA1 VDD VSS INP FB1 OUT1 IB_A1 TRIMP1 TRIMN1 opamp_in
XA2 VDD VSS INN FB2 OUT2 IB_A2 TRIMP2 TRIMN2 opamp_in
XGAIN OUT1 FB1 FB2 OUT2 VSS gain_network

* wire estimates of the top-level routes, from the drawn input stage's extraction less its cells' own
Cw_fb1 FB1 VSS 0.5f
Cw_fb2 FB2 VSS 0.5f
Cw_out1 OUT1 VSS 12f
Cw_out2 OUT2 VSS 12f
.ends input_stage
