* input core as extraction names it, switch on PD behind two other devices
.subckt buffer VDD VSS DA DB OUTP OUTN VBN_GM
X0 OUTP SW_INJ PD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt input_core VDD VSS EN PD PDD FA FB INJ SW_INJ SW_INJB DA DB VBN_IB VBP_GM
X0 DA PD VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X1 a_n3173_n442# SW_INJB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 a_n3173_n442# SW_INJ
+ PD VSS sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X3 INJ SW_INJ a_n3173_n442# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 PDD VSS TB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
