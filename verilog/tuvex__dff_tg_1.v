// =============================================================================
// tuvex__dff_tg_1.v  positive-edge D flip-flop, functional model
// =============================================================================

`timescale 1ns / 1ps
`celldefine
module tuvex__dff_tg_1 (
    input      CLK,
    input      D,
    output reg Q,
    inout      VPWR,
    inout      VGND,
    inout      VPB,
    inout      VNB
);
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
