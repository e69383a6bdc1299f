// A three-state model's output after each step, with every step 5 ns from the next, well past its
// delays. Define CELL as the module and ENABLE_LOW where the output is on while EN is low.
`timescale 1ns/1ps

module three_state_bench;
`ifdef ENABLE_LOW
    localparam ON = 1'b0, OFF = 1'b1;
`else
    localparam ON = 1'b1, OFF = 1'b0;
`endif

    reg d = 1'b0;
    reg en = OFF;
    wire pad;
    integer checks = 0;
    integer failures = 0;

    `CELL dut (.D(d), .EN(en), .PAD(pad));

    task expect(input [8*40-1:0] step, input want);
        begin
            checks = checks + 1;
            if (pad !== want) begin
                failures = failures + 1;
                $display("three_state_bench: %0s: PAD %b, expected %b", step, pad, want);
            end
        end
    endtask

    initial begin
        #5 expect("off with D low", 1'bz);
        d = 1'b1;
        #5 expect("off with D high", 1'bz);
        en = ON;
        #5 expect("turned on with D high", 1'b1);
        d = 1'b0;
        #5 expect("on, D falls", 1'b0);
        d = 1'b1;
        #5 expect("on, D rises", 1'b1);
        en = OFF;
        #5 expect("turned off from 1", 1'bz);
        d = 1'b0;
        en = ON;
        #5 expect("turned on with D low", 1'b0);
        en = OFF;
        #5 expect("turned off from 0", 1'bz);
        en = 1'bx;
        #5 expect("enable unknown, D low", 1'bx);
        d = 1'b1;
        #5 expect("enable unknown, D high", 1'bx);
        en = ON;
        d = 1'bx;
        #5 expect("on, D unknown", 1'bx);
        en = OFF;
        #5 expect("off, D unknown", 1'bz);
        $display("three_state_bench: %0d checks, %0d failed", checks, failures);
        $finish;
    end
endmodule
