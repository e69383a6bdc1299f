module top (input a, input en, output pad);
  wire d, e;
  sg13g2_buf_2 ub (.A(a), .X(d));
  sg13g2_buf_2 ue (.A(en), .X(e));
  asseg_w16 useg (.D(d), .EN(e), .PAD(pad));
endmodule
