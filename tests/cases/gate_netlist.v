module sar_control (ready,
    quarter,
    outp,
    half_p,
    code);
 input ready;
 input quarter;
 input outp;
 output [8:8] half_p;
 output [0:0] code;

 wire net1;
 wire net2;
 wire net3;
 wire \stepped[8].quarter_gated ;

 sg13g2_buf_4 clkbuf_0_ready (.A(ready),
    .X(net1));
 sg13g2_and2_1 \stepped[8].gate/_2_  (.A(quarter),
    .B(net1),
    .X(\stepped[8].quarter_gated ));
 sg13g2_nor2_1 \stepped[8].side_p/_06_  (.A(\stepped[8].quarter_gated ),
    .B(outp),
    .Y(net2));
 sg13g2_buf_1 output43 (.A(net2),
    .X(half_p[8]));
 sg13g2_dfrbpq_1 \code[0]$_DFFE_PN0N_  (.RESET_B(ready),
    .D(outp),
    .Q(net3),
    .CLK(net1));
 sg13g2_buf_1 output44 (.A(net3),
    .X(code[0]));
endmodule
