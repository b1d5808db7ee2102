// =============================================================================
// tuvex__inv_1.v  inverter, functional model
// =============================================================================

`timescale 1ns / 1ps
`celldefine
module tuvex__inv_1 (
    input  A,
    output Y,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    not (Y, A);
endmodule
`endcelldefine
