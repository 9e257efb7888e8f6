* input core as xschem names it
.subckt input_core VDD VSS EN PD PDD FA FB INJ SW_INJ SW_INJB DA DB VBN_IB VBP_GM
XMS1A PD SW_INJ TA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMS2A TA SW_INJ INJ VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMSHA TA SW_INJB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMS1B PDD VSS TB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends input_core
