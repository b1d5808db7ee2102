// ==============================================================================
// tuvex_block.v  structural test block that uses every logic cell of the library
// ==============================================================================

// A shift register of transmission-gate flip-flops with three stages between
// each pair (buffer, inverter, inverter, so each stage keeps the bit's sense),
// a shorter one of C2MOS flip-flops that takes the bit from the TG register
// through one more such stage, a shorter one still of TSPC flip-flops that
// takes it from the C2MOS register in the same way, and two flip-flops that
// load the tie cell's constants. The clock tree is built by CTS from
// tuvex__clkbuf_1. Every instance here but the flip-flops is dont_touch in the
// flow (dont_touch.tcl), so that no structural buffer is removed.

module tuvex_block (
    input  wire clk,
    input  wire d,
    output wire q,
    output wire q_c2mos,
    output wire q_tspc,
    output wire q_hi,
    output wire q_lo
);

    wire tg_d1, tg_d2, tg_d3, tg_d4, tg_d5, tg_d6, tg_d7;
    wire tg_q0, tg_q1, tg_q2, tg_q3, tg_q4, tg_q5, tg_q6;
    wire tg_x0, tg_x1, tg_x2, tg_x3, tg_x4, tg_x5, tg_x6;
    wire tg_y0, tg_y1, tg_y2, tg_y3, tg_y4, tg_y5, tg_y6;
    wire tg_x7, tg_y7;
    wire c2mos_d0, c2mos_d1, c2mos_d2, c2mos_d3;
    wire c2mos_q0, c2mos_q1, c2mos_q2;
    wire c2mos_x0, c2mos_x1, c2mos_x2;
    wire c2mos_y0, c2mos_y1, c2mos_y2;
    wire c2mos_x3, c2mos_y3;
    wire tspc_d0, tspc_d1, tspc_d2;
    wire tspc_q0, tspc_q1;
    wire tspc_x0, tspc_x1;
    wire tspc_y0, tspc_y1;
    wire hi, lo;

    tuvex__dff_tg_1    tg_ff0 (.CLK(clk), .D(d), .Q(tg_q0));
    tuvex__buf_1       tg_buf0 (.A(tg_q0), .X(tg_x0));
    tuvex__inv_1       tg_inv0a (.A(tg_x0), .Y(tg_y0));
    tuvex__inv_1       tg_inv0b (.A(tg_y0), .Y(tg_d1));
    tuvex__dff_tg_1    tg_ff1 (.CLK(clk), .D(tg_d1), .Q(tg_q1));
    tuvex__buf_1       tg_buf1 (.A(tg_q1), .X(tg_x1));
    tuvex__inv_1       tg_inv1a (.A(tg_x1), .Y(tg_y1));
    tuvex__inv_1       tg_inv1b (.A(tg_y1), .Y(tg_d2));
    tuvex__dff_tg_1    tg_ff2 (.CLK(clk), .D(tg_d2), .Q(tg_q2));
    tuvex__buf_1       tg_buf2 (.A(tg_q2), .X(tg_x2));
    tuvex__inv_1       tg_inv2a (.A(tg_x2), .Y(tg_y2));
    tuvex__inv_1       tg_inv2b (.A(tg_y2), .Y(tg_d3));
    tuvex__dff_tg_1    tg_ff3 (.CLK(clk), .D(tg_d3), .Q(tg_q3));
    tuvex__buf_1       tg_buf3 (.A(tg_q3), .X(tg_x3));
    tuvex__inv_1       tg_inv3a (.A(tg_x3), .Y(tg_y3));
    tuvex__inv_1       tg_inv3b (.A(tg_y3), .Y(tg_d4));
    tuvex__dff_tg_1    tg_ff4 (.CLK(clk), .D(tg_d4), .Q(tg_q4));
    tuvex__buf_1       tg_buf4 (.A(tg_q4), .X(tg_x4));
    tuvex__inv_1       tg_inv4a (.A(tg_x4), .Y(tg_y4));
    tuvex__inv_1       tg_inv4b (.A(tg_y4), .Y(tg_d5));
    tuvex__dff_tg_1    tg_ff5 (.CLK(clk), .D(tg_d5), .Q(tg_q5));
    tuvex__buf_1       tg_buf5 (.A(tg_q5), .X(tg_x5));
    tuvex__inv_1       tg_inv5a (.A(tg_x5), .Y(tg_y5));
    tuvex__inv_1       tg_inv5b (.A(tg_y5), .Y(tg_d6));
    tuvex__dff_tg_1    tg_ff6 (.CLK(clk), .D(tg_d6), .Q(tg_q6));
    tuvex__buf_1       tg_buf6 (.A(tg_q6), .X(tg_x6));
    tuvex__inv_1       tg_inv6a (.A(tg_x6), .Y(tg_y6));
    tuvex__inv_1       tg_inv6b (.A(tg_y6), .Y(tg_d7));
    tuvex__dff_tg_1    tg_ff7 (.CLK(clk), .D(tg_d7), .Q(q));

    // C2MOS register after the TG one
    tuvex__buf_1       tg_buf7 (.A(q), .X(tg_x7));
    tuvex__inv_1       tg_inv7a (.A(tg_x7), .Y(tg_y7));
    tuvex__inv_1       tg_inv7b (.A(tg_y7), .Y(c2mos_d0));
    tuvex__dff_c2mos_1 c2mos_ff0 (.CLK(clk), .D(c2mos_d0), .Q(c2mos_q0));
    tuvex__buf_1       c2mos_buf0 (.A(c2mos_q0), .X(c2mos_x0));
    tuvex__inv_1       c2mos_inv0a (.A(c2mos_x0), .Y(c2mos_y0));
    tuvex__inv_1       c2mos_inv0b (.A(c2mos_y0), .Y(c2mos_d1));
    tuvex__dff_c2mos_1 c2mos_ff1 (.CLK(clk), .D(c2mos_d1), .Q(c2mos_q1));
    tuvex__buf_1       c2mos_buf1 (.A(c2mos_q1), .X(c2mos_x1));
    tuvex__inv_1       c2mos_inv1a (.A(c2mos_x1), .Y(c2mos_y1));
    tuvex__inv_1       c2mos_inv1b (.A(c2mos_y1), .Y(c2mos_d2));
    tuvex__dff_c2mos_1 c2mos_ff2 (.CLK(clk), .D(c2mos_d2), .Q(c2mos_q2));
    tuvex__buf_1       c2mos_buf2 (.A(c2mos_q2), .X(c2mos_x2));
    tuvex__inv_1       c2mos_inv2a (.A(c2mos_x2), .Y(c2mos_y2));
    tuvex__inv_1       c2mos_inv2b (.A(c2mos_y2), .Y(c2mos_d3));
    tuvex__dff_c2mos_1 c2mos_ff3 (.CLK(clk), .D(c2mos_d3), .Q(q_c2mos));

    // TSPC register after the C2MOS one
    tuvex__buf_1       c2mos_buf3 (.A(q_c2mos), .X(c2mos_x3));
    tuvex__inv_1       c2mos_inv3a (.A(c2mos_x3), .Y(c2mos_y3));
    tuvex__inv_1       c2mos_inv3b (.A(c2mos_y3), .Y(tspc_d0));
    tuvex__dff_tspc_1  tspc_ff0 (.CLK(clk), .D(tspc_d0), .Q(tspc_q0));
    tuvex__buf_1       tspc_buf0 (.A(tspc_q0), .X(tspc_x0));
    tuvex__inv_1       tspc_inv0a (.A(tspc_x0), .Y(tspc_y0));
    tuvex__inv_1       tspc_inv0b (.A(tspc_y0), .Y(tspc_d1));
    tuvex__dff_tspc_1  tspc_ff1 (.CLK(clk), .D(tspc_d1), .Q(tspc_q1));
    tuvex__buf_1       tspc_buf1 (.A(tspc_q1), .X(tspc_x1));
    tuvex__inv_1       tspc_inv1a (.A(tspc_x1), .Y(tspc_y1));
    tuvex__inv_1       tspc_inv1b (.A(tspc_y1), .Y(tspc_d2));
    tuvex__dff_tspc_1  tspc_ff2 (.CLK(clk), .D(tspc_d2), .Q(q_tspc));

    // constants from the tie cell
    tuvex__tie_1       tie0 (.HI(hi), .LO(lo));
    tuvex__dff_tg_1    tie_ff_hi (.CLK(clk), .D(hi), .Q(q_hi));
    tuvex__dff_tg_1    tie_ff_lo (.CLK(clk), .D(lo), .Q(q_lo));

endmodule
