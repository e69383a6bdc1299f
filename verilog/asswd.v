`timescale 1ns/1ps
`celldefine
module asswd (A, B, S);
    input A;
    input B;
    output S;
    wire AN;

    not (AN, A);
    nor (S, AN, B);
endmodule
`endcelldefine
