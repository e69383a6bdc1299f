// every cell of the library in the form that OpenROAD's write_verilog gives, without supply pins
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

 astap endcap_0 ();
 asdly stage_0 (.A(P),
    .Y(line_0),
    .T(tap_0));
 asdcap2 filler_0 ();
 asdly stage_1 (.A(line_0),
    .Y(line_1),
    .T(tap_1));
 asswd select (.A(tap_1),
    .B(S),
    .S(sample));
 asdcap3 filler_1 ();
 asdff flop (.D(sample),
    .CLK(P),
    .RN(RN),
    .Q(Q),
    .QN(qn));
 astap endcap_1 ();
 asseg_w16 segment_0 (.D(Q),
    .EN(RN),
    .PAD(PAD));
 asseg_w4 segment_1 (.D(Q),
    .EN(S),
    .PAD(PAD));
 asseg_w6 segment_2 (.D(Q),
    .EN(S),
    .PAD(PAD));
 asseg_w8 segment_3 (.D(Q),
    .EN(S),
    .PAD(PAD));
endmodule
