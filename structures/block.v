// the digitizer's asdff on the tap nets come later
module block (P, LINE_END, S);
    input P;
    output LINE_END;
    output [18:0] S;
    wire [18:0] line;
    wire [19:0] tap;

    asdly stage_0 (.A(P), .Y(line[0]), .T(tap[0]));
    asdly stage_1 (.A(line[0]), .Y(line[1]), .T(tap[1]));
    asdly stage_2 (.A(line[1]), .Y(line[2]), .T(tap[2]));
    asdly stage_3 (.A(line[2]), .Y(line[3]), .T(tap[3]));
    asdly stage_4 (.A(line[3]), .Y(line[4]), .T(tap[4]));
    asdly stage_5 (.A(line[4]), .Y(line[5]), .T(tap[5]));
    asdly stage_6 (.A(line[5]), .Y(line[6]), .T(tap[6]));
    asdly stage_7 (.A(line[6]), .Y(line[7]), .T(tap[7]));
    asdly stage_8 (.A(line[7]), .Y(line[8]), .T(tap[8]));
    asdly stage_9 (.A(line[8]), .Y(line[9]), .T(tap[9]));
    asdly stage_10 (.A(line[9]), .Y(line[10]), .T(tap[10]));
    asdly stage_11 (.A(line[10]), .Y(line[11]), .T(tap[11]));
    asdly stage_12 (.A(line[11]), .Y(line[12]), .T(tap[12]));
    asdly stage_13 (.A(line[12]), .Y(line[13]), .T(tap[13]));
    asdly stage_14 (.A(line[13]), .Y(line[14]), .T(tap[14]));
    asdly stage_15 (.A(line[14]), .Y(line[15]), .T(tap[15]));
    asdly stage_16 (.A(line[15]), .Y(line[16]), .T(tap[16]));
    asdly stage_17 (.A(line[16]), .Y(line[17]), .T(tap[17]));
    asdly stage_18 (.A(line[17]), .Y(line[18]), .T(tap[18]));
    asdly stage_19 (.A(line[18]), .Y(LINE_END), .T(tap[19]));

    asswd detector_0 (.A(tap[0]), .B(tap[1]), .S(S[0]));
    asswd detector_1 (.A(tap[1]), .B(tap[2]), .S(S[1]));
    asswd detector_2 (.A(tap[2]), .B(tap[3]), .S(S[2]));
    asswd detector_3 (.A(tap[3]), .B(tap[4]), .S(S[3]));
    asswd detector_4 (.A(tap[4]), .B(tap[5]), .S(S[4]));
    asswd detector_5 (.A(tap[5]), .B(tap[6]), .S(S[5]));
    asswd detector_6 (.A(tap[6]), .B(tap[7]), .S(S[6]));
    asswd detector_7 (.A(tap[7]), .B(tap[8]), .S(S[7]));
    asswd detector_8 (.A(tap[8]), .B(tap[9]), .S(S[8]));
    asswd detector_9 (.A(tap[9]), .B(tap[10]), .S(S[9]));
    asswd detector_10 (.A(tap[10]), .B(tap[11]), .S(S[10]));
    asswd detector_11 (.A(tap[11]), .B(tap[12]), .S(S[11]));
    asswd detector_12 (.A(tap[12]), .B(tap[13]), .S(S[12]));
    asswd detector_13 (.A(tap[13]), .B(tap[14]), .S(S[13]));
    asswd detector_14 (.A(tap[14]), .B(tap[15]), .S(S[14]));
    asswd detector_15 (.A(tap[15]), .B(tap[16]), .S(S[15]));
    asswd detector_16 (.A(tap[16]), .B(tap[17]), .S(S[16]));
    asswd detector_17 (.A(tap[17]), .B(tap[18]), .S(S[17]));
    asswd detector_18 (.A(tap[18]), .B(tap[19]), .S(S[18]));
endmodule
