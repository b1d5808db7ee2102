// =============================================================================
// tuvex__tie_1.v  tie-high and tie-low, functional model
// =============================================================================

`timescale 1ns / 1ps
`celldefine
module tuvex__tie_1 (
    output HI,
    output LO,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
