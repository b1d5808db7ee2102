* ==============================================================================
* tuvex_array_beside.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/beside.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__buf_1.cdl
.INCLUDE ../tuvex__clkbuf_1.cdl
.INCLUDE ../tuvex__dff_c2mos_1.cdl
.INCLUDE ../tuvex__dff_tg_1.cdl
.INCLUDE ../tuvex__dff_tspc_1.cdl
.INCLUDE ../tuvex__fill_1.cdl
.INCLUDE ../tuvex__fill_2.cdl
.INCLUDE ../tuvex__fill_4.cdl
.INCLUDE ../tuvex__fill_8.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_beside VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 Xr0c1_A VGND VGND VPWR VPWR Xr0c1_Y tuvex__inv_1
Xr0c2 VGND VPWR tuvex__tap_1
Xr0c3 Xr0c3_A VGND VGND VPWR VPWR Xr0c3_Y tuvex__inv_1
Xr0c4 VGND VPWR tuvex__tap_1
Xr0c5 VGND VGND VPWR VPWR Xr0c5_HI Xr0c5_LO tuvex__tie_1
Xr0c6 VGND VPWR tuvex__tap_1
Xr0c7 VGND VGND VPWR VPWR Xr0c7_HI Xr0c7_LO tuvex__tie_1
Xr0c8 VGND VPWR tuvex__tap_1
Xr0c9 Xr0c9_CLK Xr0c9_D Xr0c9_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c10 VGND VPWR tuvex__tap_1
Xr0c11 Xr0c11_CLK Xr0c11_D Xr0c11_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c12 VGND VPWR tuvex__tap_1
Xr0c13 Xr0c13_A VGND VGND VPWR VPWR Xr0c13_X tuvex__buf_1
Xr0c14 VGND VPWR tuvex__tap_1
Xr0c15 Xr0c15_A VGND VGND VPWR VPWR Xr0c15_X tuvex__buf_1
Xr0c16 VGND VPWR tuvex__tap_1
Xr0c17 Xr0c17_A VGND VGND VPWR VPWR Xr0c17_X tuvex__clkbuf_1
Xr0c18 VGND VPWR tuvex__tap_1
Xr0c19 Xr0c19_A VGND VGND VPWR VPWR Xr0c19_X tuvex__clkbuf_1
Xr0c20 VGND VPWR tuvex__tap_1
Xr0c21 Xr0c21_CLK Xr0c21_D Xr0c21_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr0c22 VGND VPWR tuvex__tap_1
Xr0c23 Xr0c23_CLK Xr0c23_D Xr0c23_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr0c24 VGND VPWR tuvex__tap_1
Xr0c25 Xr0c25_CLK Xr0c25_D Xr0c25_Q VGND VGND VPWR VPWR tuvex__dff_tspc_1
Xr0c26 VGND VPWR tuvex__tap_1
Xr0c27 Xr0c27_CLK Xr0c27_D Xr0c27_Q VGND VGND VPWR VPWR tuvex__dff_tspc_1
Xr0c28 VGND VPWR tuvex__tap_1
Xr0c29 VGND VGND VPWR VPWR tuvex__fill_1
Xr0c30 VGND VPWR tuvex__tap_1
Xr0c31 VGND VGND VPWR VPWR tuvex__fill_2
Xr0c32 VGND VPWR tuvex__tap_1
Xr0c33 VGND VGND VPWR VPWR tuvex__fill_4
Xr0c34 VGND VPWR tuvex__tap_1
Xr0c35 VGND VGND VPWR VPWR tuvex__fill_8
Xr0c36 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_beside
