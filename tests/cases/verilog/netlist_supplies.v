// every cell of the library as OpenROAD's write_verilog -include_pwr_gnd gives it, with its supply pins on each
module cells (P,
    RN,
    S,
    Q,
    PAD);
 input P;
 input RN;
 input S;
 output Q;
 output PAD;

 wire line_0;
 wire line_1;
 wire qn;
 wire sample;
 wire tap_0;
 wire tap_1;
 wire VDD;
 wire VSS;
 wire VDDD;
 wire VSSD;

 astap endcap_0 (.VDD(VDD),
    .VSS(VSS));
 asdly stage_0 (.A(P),
    .Y(line_0),
    .T(tap_0),
    .VDD(VDD),
    .VSS(VSS));
 asdcap2 filler_0 (.VDD(VDD),
    .VSS(VSS));
 asdly stage_1 (.A(line_0),
    .Y(line_1),
    .T(tap_1),
    .VDD(VDD),
    .VSS(VSS));
 asswd select (.A(tap_1),
    .B(S),
    .S(sample),
    .VDD(VDD),
    .VSS(VSS));
 asdcap3 filler_1 (.VDD(VDD),
    .VSS(VSS));
 asdff flop (.D(sample),
    .CLK(P),
    .RN(RN),
    .Q(Q),
    .QN(qn),
    .VDD(VDD),
    .VSS(VSS));
 astap endcap_1 (.VDD(VDD),
    .VSS(VSS));
 asseg_w16 segment_0 (.D(Q),
    .EN(RN),
    .PAD(PAD),
    .VDDD(VDDD),
    .VSSD(VSSD),
    .VSS(VSS));
 asseg_w4 segment_1 (.D(Q),
    .EN(S),
    .PAD(PAD),
    .VDDD(VDDD),
    .VSSD(VSSD),
    .VSS(VSS));
 asseg_w6 segment_2 (.D(Q),
    .EN(S),
    .PAD(PAD),
    .VDDD(VDDD),
    .VSSD(VSSD),
    .VSS(VSS));
 asseg_w8 segment_3 (.D(Q),
    .EN(S),
    .PAD(PAD),
    .VDDD(VDDD),
    .VSSD(VSSD),
    .VSS(VSS));
endmodule
