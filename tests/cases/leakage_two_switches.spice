* input core with a second device from SW_INJ onto PD
.subckt input_core VDD VSS EN PD PDD FA FB INJ SW_INJ SW_INJB DA DB VBN_IB VBP_GM
X1 PD SW_INJ TA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 TA2 SW_INJ PD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
