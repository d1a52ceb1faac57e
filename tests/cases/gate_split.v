module sar_control (ready,
    quarter,
    outp,
    hold,
    half_p,
    code);
 input ready;
 input quarter;
 input outp;
 input hold;
 output [8:8] half_p;
 output [1:0] code;

 wire ready_net;
 wire ready_inverted;
 wire gated;
 wire gated_buffered;
 wire load_net;
 wire outp_net;
 wire enable;
 wire flag;
 wire step;
 wire seq_net;

 sg13g2_inv_1 _40_ (.A(ready_net),
    .Y(ready_inverted));
 sg13g2_buf_1 ready_buffer (.A(ready),
    .X(ready_net));
 sg13g2_buf_4 clkbuf_0_quarter (.A(quarter),
    .X(step));
 sg13g2_and2_1 _41_ (.A(ready_inverted),
    .B(hold),
    .X(gated));
 sg13g2_buf_2 place7 (.A(gated),
    .X(gated_buffered));
 sg13g2_buf_1 clkload0 (.A(gated_buffered));
 sg13g2_buf_1 input3 (.A(outp),
    .X(outp_net));
 sg13g2_dllrq_1 \enable$_DLATCH_N_  (.D(outp_net),
    .GATE_N(ready_net),
    .RESET_B(hold),
    .Q(enable));
 sg13g2_dfrbpq_1 \flag$_DFF_PN0_  (.D(enable),
    .CLK(gated_buffered),
    .RESET_B(hold),
    .Q(flag));
 sg13g2_buf_1 output9 (.A(flag),
    .X(code[1]));
 sg13g2_inv_1 _42_ (.A(flag),
    .Y(code[0]));
 sg13g2_nor2_1 \stepped[8].side_p/_06_  (.A(step),
    .B(flag),
    .Y(seq_net));
 sg13g2_buf_1 output8 (.A(seq_net),
    .X(half_p[8]));
endmodule
