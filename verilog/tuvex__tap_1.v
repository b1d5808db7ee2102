// =============================================================================
// tuvex__tap_1.v  N-well and substrate tie, no logic
// =============================================================================

`timescale 1ns / 1ps
`celldefine
module tuvex__tap_1 (
    inout VPWR,
    inout VGND
);
endmodule
`endcelldefine
