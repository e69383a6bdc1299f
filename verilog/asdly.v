`timescale 1ns/1ps
`celldefine
module asdly (A, Y, T);
    input A;
    output Y;
    output T;

    not (Y, A);
    not (T, Y);
endmodule
`endcelldefine
