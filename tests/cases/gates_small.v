module test_controller (CTL_CHOP,
    CTL_INJ,
    CTL_TLOOP,
    CTL_TOUT,
    EN,
    READY,
    TCK,
    TDI,
    TMODE,
    VSS,
    VDD);
 output CTL_CHOP;
 output CTL_INJ;
 output CTL_TLOOP;
 output CTL_TOUT;
 input EN;
 input READY;
 input TCK;
 input TDI;
 input TMODE;
 inout VSS;
 inout VDD;

 wire \mode[0] ;

 sky130_fd_sc_hd__inv_1 _10_ (.Y(\mode[0] ),
    .A(TDI),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__ha_1 \half$add  (.B(TCK),
    .A(\mode[0] ),
    .SUM(CTL_INJ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_1 FILLER_0_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
