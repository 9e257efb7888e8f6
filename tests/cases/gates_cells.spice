* Two cells in the kit's form, for the gate netlist tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT
+ SUM
X0 VGND A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1# B COUT VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X2 VPWR A SUM VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends

.subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR
D0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=4.347e+11p pj=2.64e+06u
.ends
