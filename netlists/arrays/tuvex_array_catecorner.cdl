* ==============================================================================
* tuvex_array_catecorner.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/catecorner.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__dff_tg_1.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_catecorner VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 VGND VPWR tuvex__tap_1
Xr0c2 VGND VPWR tuvex__tap_1
Xr0c3 VGND VPWR tuvex__tap_1
Xr0c4 VGND VPWR tuvex__tap_1
Xr0c5 Xr0c5_A VGND VGND VPWR VPWR Xr0c5_Y tuvex__inv_1
Xr0c6 VGND VPWR tuvex__tap_1
Xr0c7 Xr0c7_A VGND VGND VPWR VPWR Xr0c7_Y tuvex__inv_1
Xr0c8 VGND VPWR tuvex__tap_1
Xr0c9 VGND VGND VPWR VPWR Xr0c9_HI Xr0c9_LO tuvex__tie_1
Xr0c10 VGND VPWR tuvex__tap_1
Xr0c11 VGND VGND VPWR VPWR Xr0c11_HI Xr0c11_LO tuvex__tie_1
Xr0c12 VGND VPWR tuvex__tap_1
Xr0c13 Xr0c13_CLK Xr0c13_D Xr0c13_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c14 VGND VPWR tuvex__tap_1
Xr0c15 VGND VPWR tuvex__tap_1
Xr0c16 VGND VPWR tuvex__tap_1
Xr0c17 Xr0c17_CLK Xr0c17_D Xr0c17_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c18 VGND VPWR tuvex__tap_1
Xr0c19 VGND VPWR tuvex__tap_1
Xr0c20 Xr0c20_A VGND VGND VPWR VPWR Xr0c20_Y tuvex__inv_1
Xr0c21 VGND VPWR tuvex__tap_1
Xr0c22 Xr0c22_A VGND VGND VPWR VPWR Xr0c22_Y tuvex__inv_1
Xr0c23 VGND VPWR tuvex__tap_1
Xr0c24 VGND VGND VPWR VPWR Xr0c24_HI Xr0c24_LO tuvex__tie_1
Xr0c25 VGND VPWR tuvex__tap_1
Xr0c26 VGND VGND VPWR VPWR Xr0c26_HI Xr0c26_LO tuvex__tie_1
Xr0c27 VGND VPWR tuvex__tap_1
Xr0c28 Xr0c28_CLK Xr0c28_D Xr0c28_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c29 VGND VPWR tuvex__tap_1
Xr0c30 VGND VPWR tuvex__tap_1
Xr0c31 VGND VPWR tuvex__tap_1
Xr0c32 Xr0c32_CLK Xr0c32_D Xr0c32_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c33 Xr0c33_A VGND VGND VPWR VPWR Xr0c33_Y tuvex__inv_1
Xr0c34 Xr0c34_A VGND VGND VPWR VPWR Xr0c34_Y tuvex__inv_1
Xr0c35 Xr0c35_A VGND VGND VPWR VPWR Xr0c35_Y tuvex__inv_1
Xr0c36 Xr0c36_A VGND VGND VPWR VPWR Xr0c36_Y tuvex__inv_1
Xr0c37 VGND VGND VPWR VPWR Xr0c37_HI Xr0c37_LO tuvex__tie_1
Xr0c38 Xr0c38_A VGND VGND VPWR VPWR Xr0c38_Y tuvex__inv_1
Xr0c39 VGND VGND VPWR VPWR Xr0c39_HI Xr0c39_LO tuvex__tie_1
Xr0c40 Xr0c40_A VGND VGND VPWR VPWR Xr0c40_Y tuvex__inv_1
Xr0c41 VGND VPWR tuvex__tap_1
Xr0c42 Xr0c42_A VGND VGND VPWR VPWR Xr0c42_Y tuvex__inv_1
Xr0c43 Xr0c43_CLK Xr0c43_D Xr0c43_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c44 Xr0c44_A VGND VGND VPWR VPWR Xr0c44_Y tuvex__inv_1
Xr0c45 VGND VPWR tuvex__tap_1
Xr0c46 Xr0c46_A VGND VGND VPWR VPWR Xr0c46_Y tuvex__inv_1
Xr0c47 Xr0c47_CLK Xr0c47_D Xr0c47_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c48 Xr0c48_A VGND VGND VPWR VPWR Xr0c48_Y tuvex__inv_1
Xr0c49 Xr0c49_A VGND VGND VPWR VPWR Xr0c49_Y tuvex__inv_1
Xr0c50 VGND VGND VPWR VPWR Xr0c50_HI Xr0c50_LO tuvex__tie_1
Xr0c51 Xr0c51_A VGND VGND VPWR VPWR Xr0c51_Y tuvex__inv_1
Xr0c52 VGND VGND VPWR VPWR Xr0c52_HI Xr0c52_LO tuvex__tie_1
Xr0c53 Xr0c53_A VGND VGND VPWR VPWR Xr0c53_Y tuvex__inv_1
Xr0c54 VGND VPWR tuvex__tap_1
Xr0c55 Xr0c55_A VGND VGND VPWR VPWR Xr0c55_Y tuvex__inv_1
Xr0c56 Xr0c56_CLK Xr0c56_D Xr0c56_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c57 Xr0c57_A VGND VGND VPWR VPWR Xr0c57_Y tuvex__inv_1
Xr0c58 VGND VPWR tuvex__tap_1
Xr0c59 Xr0c59_A VGND VGND VPWR VPWR Xr0c59_Y tuvex__inv_1
Xr0c60 Xr0c60_CLK Xr0c60_D Xr0c60_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c61 VGND VGND VPWR VPWR Xr0c61_HI Xr0c61_LO tuvex__tie_1
Xr0c62 VGND VGND VPWR VPWR Xr0c62_HI Xr0c62_LO tuvex__tie_1
Xr0c63 VGND VGND VPWR VPWR Xr0c63_HI Xr0c63_LO tuvex__tie_1
Xr0c64 VGND VGND VPWR VPWR Xr0c64_HI Xr0c64_LO tuvex__tie_1
Xr0c65 VGND VPWR tuvex__tap_1
Xr0c66 VGND VGND VPWR VPWR Xr0c66_HI Xr0c66_LO tuvex__tie_1
Xr0c67 Xr0c67_CLK Xr0c67_D Xr0c67_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c68 VGND VGND VPWR VPWR Xr0c68_HI Xr0c68_LO tuvex__tie_1
Xr0c69 VGND VPWR tuvex__tap_1
Xr0c70 VGND VGND VPWR VPWR Xr0c70_HI Xr0c70_LO tuvex__tie_1
Xr0c71 Xr0c71_CLK Xr0c71_D Xr0c71_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c72 VGND VGND VPWR VPWR Xr0c72_HI Xr0c72_LO tuvex__tie_1
Xr0c73 VGND VGND VPWR VPWR Xr0c73_HI Xr0c73_LO tuvex__tie_1
Xr0c74 VGND VPWR tuvex__tap_1
Xr0c75 VGND VGND VPWR VPWR Xr0c75_HI Xr0c75_LO tuvex__tie_1
Xr0c76 Xr0c76_CLK Xr0c76_D Xr0c76_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c77 VGND VGND VPWR VPWR Xr0c77_HI Xr0c77_LO tuvex__tie_1
Xr0c78 VGND VPWR tuvex__tap_1
Xr0c79 VGND VGND VPWR VPWR Xr0c79_HI Xr0c79_LO tuvex__tie_1
Xr0c80 Xr0c80_CLK Xr0c80_D Xr0c80_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c81 Xr0c81_CLK Xr0c81_D Xr0c81_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c82 VGND VPWR tuvex__tap_1
Xr0c83 Xr0c83_CLK Xr0c83_D Xr0c83_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c84 Xr0c84_CLK Xr0c84_D Xr0c84_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c85 VGND VPWR tuvex__tap_1
Xr0c86 Xr0c86_CLK Xr0c86_D Xr0c86_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c87 Xr0c87_CLK Xr0c87_D Xr0c87_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c88 VGND VPWR tuvex__tap_1
Xr0c89 Xr0c89_CLK Xr0c89_D Xr0c89_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c90 Xr0c90_CLK Xr0c90_D Xr0c90_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c91 VGND VPWR tuvex__tap_1
Xr0c92 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr1c1 Xr1c1_A VGND VGND VPWR VPWR Xr1c1_Y tuvex__inv_1
Xr1c2 Xr1c2_A VGND VGND VPWR VPWR Xr1c2_Y tuvex__inv_1
Xr1c3 Xr1c3_A VGND VGND VPWR VPWR Xr1c3_Y tuvex__inv_1
Xr1c4 Xr1c4_A VGND VGND VPWR VPWR Xr1c4_Y tuvex__inv_1
Xr1c5 VGND VGND VPWR VPWR Xr1c5_HI Xr1c5_LO tuvex__tie_1
Xr1c6 Xr1c6_A VGND VGND VPWR VPWR Xr1c6_Y tuvex__inv_1
Xr1c7 VGND VGND VPWR VPWR Xr1c7_HI Xr1c7_LO tuvex__tie_1
Xr1c8 Xr1c8_A VGND VGND VPWR VPWR Xr1c8_Y tuvex__inv_1
Xr1c9 VGND VPWR tuvex__tap_1
Xr1c10 Xr1c10_A VGND VGND VPWR VPWR Xr1c10_Y tuvex__inv_1
Xr1c11 VGND VPWR tuvex__tap_1
Xr1c12 Xr1c12_A VGND VGND VPWR VPWR Xr1c12_Y tuvex__inv_1
Xr1c13 Xr1c13_CLK Xr1c13_D Xr1c13_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c14 Xr1c14_A VGND VGND VPWR VPWR Xr1c14_Y tuvex__inv_1
Xr1c15 VGND VPWR tuvex__tap_1
Xr1c16 Xr1c16_A VGND VGND VPWR VPWR Xr1c16_Y tuvex__inv_1
Xr1c17 Xr1c17_CLK Xr1c17_D Xr1c17_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c18 Xr1c18_A VGND VGND VPWR VPWR Xr1c18_Y tuvex__inv_1
Xr1c19 Xr1c19_A VGND VGND VPWR VPWR Xr1c19_Y tuvex__inv_1
Xr1c20 VGND VGND VPWR VPWR Xr1c20_HI Xr1c20_LO tuvex__tie_1
Xr1c21 Xr1c21_A VGND VGND VPWR VPWR Xr1c21_Y tuvex__inv_1
Xr1c22 VGND VGND VPWR VPWR Xr1c22_HI Xr1c22_LO tuvex__tie_1
Xr1c23 Xr1c23_A VGND VGND VPWR VPWR Xr1c23_Y tuvex__inv_1
Xr1c24 VGND VPWR tuvex__tap_1
Xr1c25 Xr1c25_A VGND VGND VPWR VPWR Xr1c25_Y tuvex__inv_1
Xr1c26 VGND VPWR tuvex__tap_1
Xr1c27 Xr1c27_A VGND VGND VPWR VPWR Xr1c27_Y tuvex__inv_1
Xr1c28 Xr1c28_CLK Xr1c28_D Xr1c28_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c29 Xr1c29_A VGND VGND VPWR VPWR Xr1c29_Y tuvex__inv_1
Xr1c30 VGND VPWR tuvex__tap_1
Xr1c31 Xr1c31_A VGND VGND VPWR VPWR Xr1c31_Y tuvex__inv_1
Xr1c32 Xr1c32_CLK Xr1c32_D Xr1c32_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c33 VGND VGND VPWR VPWR Xr1c33_HI Xr1c33_LO tuvex__tie_1
Xr1c34 VGND VGND VPWR VPWR Xr1c34_HI Xr1c34_LO tuvex__tie_1
Xr1c35 VGND VGND VPWR VPWR Xr1c35_HI Xr1c35_LO tuvex__tie_1
Xr1c36 VGND VGND VPWR VPWR Xr1c36_HI Xr1c36_LO tuvex__tie_1
Xr1c37 VGND VPWR tuvex__tap_1
Xr1c38 VGND VGND VPWR VPWR Xr1c38_HI Xr1c38_LO tuvex__tie_1
Xr1c39 VGND VPWR tuvex__tap_1
Xr1c40 VGND VGND VPWR VPWR Xr1c40_HI Xr1c40_LO tuvex__tie_1
Xr1c41 VGND VPWR tuvex__tap_1
Xr1c42 VGND VGND VPWR VPWR Xr1c42_HI Xr1c42_LO tuvex__tie_1
Xr1c43 Xr1c43_CLK Xr1c43_D Xr1c43_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c44 VGND VGND VPWR VPWR Xr1c44_HI Xr1c44_LO tuvex__tie_1
Xr1c45 VGND VPWR tuvex__tap_1
Xr1c46 VGND VGND VPWR VPWR Xr1c46_HI Xr1c46_LO tuvex__tie_1
Xr1c47 Xr1c47_CLK Xr1c47_D Xr1c47_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c48 VGND VGND VPWR VPWR Xr1c48_HI Xr1c48_LO tuvex__tie_1
Xr1c49 VGND VGND VPWR VPWR Xr1c49_HI Xr1c49_LO tuvex__tie_1
Xr1c50 VGND VPWR tuvex__tap_1
Xr1c51 VGND VGND VPWR VPWR Xr1c51_HI Xr1c51_LO tuvex__tie_1
Xr1c52 VGND VPWR tuvex__tap_1
Xr1c53 VGND VGND VPWR VPWR Xr1c53_HI Xr1c53_LO tuvex__tie_1
Xr1c54 VGND VPWR tuvex__tap_1
Xr1c55 VGND VGND VPWR VPWR Xr1c55_HI Xr1c55_LO tuvex__tie_1
Xr1c56 Xr1c56_CLK Xr1c56_D Xr1c56_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c57 VGND VGND VPWR VPWR Xr1c57_HI Xr1c57_LO tuvex__tie_1
Xr1c58 VGND VPWR tuvex__tap_1
Xr1c59 VGND VGND VPWR VPWR Xr1c59_HI Xr1c59_LO tuvex__tie_1
Xr1c60 Xr1c60_CLK Xr1c60_D Xr1c60_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c61 VGND VPWR tuvex__tap_1
Xr1c62 VGND VPWR tuvex__tap_1
Xr1c63 VGND VPWR tuvex__tap_1
Xr1c64 VGND VPWR tuvex__tap_1
Xr1c65 VGND VPWR tuvex__tap_1
Xr1c66 VGND VPWR tuvex__tap_1
Xr1c67 Xr1c67_CLK Xr1c67_D Xr1c67_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c68 VGND VPWR tuvex__tap_1
Xr1c69 VGND VPWR tuvex__tap_1
Xr1c70 VGND VPWR tuvex__tap_1
Xr1c71 Xr1c71_CLK Xr1c71_D Xr1c71_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c72 VGND VPWR tuvex__tap_1
Xr1c73 VGND VPWR tuvex__tap_1
Xr1c74 VGND VPWR tuvex__tap_1
Xr1c75 VGND VPWR tuvex__tap_1
Xr1c76 Xr1c76_CLK Xr1c76_D Xr1c76_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c77 VGND VPWR tuvex__tap_1
Xr1c78 VGND VPWR tuvex__tap_1
Xr1c79 VGND VPWR tuvex__tap_1
Xr1c80 Xr1c80_CLK Xr1c80_D Xr1c80_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c81 Xr1c81_CLK Xr1c81_D Xr1c81_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c82 VGND VPWR tuvex__tap_1
Xr1c83 Xr1c83_CLK Xr1c83_D Xr1c83_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c84 Xr1c84_CLK Xr1c84_D Xr1c84_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c85 VGND VPWR tuvex__tap_1
Xr1c86 Xr1c86_CLK Xr1c86_D Xr1c86_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c87 Xr1c87_CLK Xr1c87_D Xr1c87_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c88 VGND VPWR tuvex__tap_1
Xr1c89 Xr1c89_CLK Xr1c89_D Xr1c89_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c90 Xr1c90_CLK Xr1c90_D Xr1c90_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c91 Xr1c91_A VGND VGND VPWR VPWR Xr1c91_Y tuvex__inv_1
Xr1c92 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 VGND VGND VPWR VPWR Xr2c1_HI Xr2c1_LO tuvex__tie_1
Xr2c2 VGND VGND VPWR VPWR Xr2c2_HI Xr2c2_LO tuvex__tie_1
Xr2c3 VGND VGND VPWR VPWR Xr2c3_HI Xr2c3_LO tuvex__tie_1
Xr2c4 VGND VGND VPWR VPWR Xr2c4_HI Xr2c4_LO tuvex__tie_1
Xr2c5 VGND VPWR tuvex__tap_1
Xr2c6 VGND VGND VPWR VPWR Xr2c6_HI Xr2c6_LO tuvex__tie_1
Xr2c7 VGND VPWR tuvex__tap_1
Xr2c8 VGND VGND VPWR VPWR Xr2c8_HI Xr2c8_LO tuvex__tie_1
Xr2c9 Xr2c9_A VGND VGND VPWR VPWR Xr2c9_Y tuvex__inv_1
Xr2c10 VGND VGND VPWR VPWR Xr2c10_HI Xr2c10_LO tuvex__tie_1
Xr2c11 Xr2c11_A VGND VGND VPWR VPWR Xr2c11_Y tuvex__inv_1
Xr2c12 VGND VGND VPWR VPWR Xr2c12_HI Xr2c12_LO tuvex__tie_1
Xr2c13 Xr2c13_CLK Xr2c13_D Xr2c13_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c14 VGND VGND VPWR VPWR Xr2c14_HI Xr2c14_LO tuvex__tie_1
Xr2c15 VGND VPWR tuvex__tap_1
Xr2c16 VGND VGND VPWR VPWR Xr2c16_HI Xr2c16_LO tuvex__tie_1
Xr2c17 Xr2c17_CLK Xr2c17_D Xr2c17_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c18 VGND VGND VPWR VPWR Xr2c18_HI Xr2c18_LO tuvex__tie_1
Xr2c19 VGND VGND VPWR VPWR Xr2c19_HI Xr2c19_LO tuvex__tie_1
Xr2c20 VGND VPWR tuvex__tap_1
Xr2c21 VGND VGND VPWR VPWR Xr2c21_HI Xr2c21_LO tuvex__tie_1
Xr2c22 VGND VPWR tuvex__tap_1
Xr2c23 VGND VGND VPWR VPWR Xr2c23_HI Xr2c23_LO tuvex__tie_1
Xr2c24 Xr2c24_A VGND VGND VPWR VPWR Xr2c24_Y tuvex__inv_1
Xr2c25 VGND VGND VPWR VPWR Xr2c25_HI Xr2c25_LO tuvex__tie_1
Xr2c26 Xr2c26_A VGND VGND VPWR VPWR Xr2c26_Y tuvex__inv_1
Xr2c27 VGND VGND VPWR VPWR Xr2c27_HI Xr2c27_LO tuvex__tie_1
Xr2c28 Xr2c28_CLK Xr2c28_D Xr2c28_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c29 VGND VGND VPWR VPWR Xr2c29_HI Xr2c29_LO tuvex__tie_1
Xr2c30 VGND VPWR tuvex__tap_1
Xr2c31 VGND VGND VPWR VPWR Xr2c31_HI Xr2c31_LO tuvex__tie_1
Xr2c32 Xr2c32_CLK Xr2c32_D Xr2c32_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c33 VGND VPWR tuvex__tap_1
Xr2c34 VGND VPWR tuvex__tap_1
Xr2c35 VGND VPWR tuvex__tap_1
Xr2c36 VGND VPWR tuvex__tap_1
Xr2c37 Xr2c37_A VGND VGND VPWR VPWR Xr2c37_Y tuvex__inv_1
Xr2c38 VGND VPWR tuvex__tap_1
Xr2c39 Xr2c39_A VGND VGND VPWR VPWR Xr2c39_Y tuvex__inv_1
Xr2c40 VGND VPWR tuvex__tap_1
Xr2c41 VGND VPWR tuvex__tap_1
Xr2c42 VGND VPWR tuvex__tap_1
Xr2c43 Xr2c43_CLK Xr2c43_D Xr2c43_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c44 VGND VPWR tuvex__tap_1
Xr2c45 VGND VPWR tuvex__tap_1
Xr2c46 VGND VPWR tuvex__tap_1
Xr2c47 Xr2c47_CLK Xr2c47_D Xr2c47_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c48 VGND VPWR tuvex__tap_1
Xr2c49 VGND VPWR tuvex__tap_1
Xr2c50 Xr2c50_A VGND VGND VPWR VPWR Xr2c50_Y tuvex__inv_1
Xr2c51 VGND VPWR tuvex__tap_1
Xr2c52 Xr2c52_A VGND VGND VPWR VPWR Xr2c52_Y tuvex__inv_1
Xr2c53 VGND VPWR tuvex__tap_1
Xr2c54 VGND VPWR tuvex__tap_1
Xr2c55 VGND VPWR tuvex__tap_1
Xr2c56 Xr2c56_CLK Xr2c56_D Xr2c56_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c57 VGND VPWR tuvex__tap_1
Xr2c58 VGND VPWR tuvex__tap_1
Xr2c59 VGND VPWR tuvex__tap_1
Xr2c60 Xr2c60_CLK Xr2c60_D Xr2c60_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c61 Xr2c61_A VGND VGND VPWR VPWR Xr2c61_Y tuvex__inv_1
Xr2c62 Xr2c62_A VGND VGND VPWR VPWR Xr2c62_Y tuvex__inv_1
Xr2c63 Xr2c63_A VGND VGND VPWR VPWR Xr2c63_Y tuvex__inv_1
Xr2c64 Xr2c64_A VGND VGND VPWR VPWR Xr2c64_Y tuvex__inv_1
Xr2c65 VGND VPWR tuvex__tap_1
Xr2c66 Xr2c66_A VGND VGND VPWR VPWR Xr2c66_Y tuvex__inv_1
Xr2c67 Xr2c67_CLK Xr2c67_D Xr2c67_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c68 Xr2c68_A VGND VGND VPWR VPWR Xr2c68_Y tuvex__inv_1
Xr2c69 VGND VPWR tuvex__tap_1
Xr2c70 Xr2c70_A VGND VGND VPWR VPWR Xr2c70_Y tuvex__inv_1
Xr2c71 Xr2c71_CLK Xr2c71_D Xr2c71_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c72 Xr2c72_A VGND VGND VPWR VPWR Xr2c72_Y tuvex__inv_1
Xr2c73 Xr2c73_A VGND VGND VPWR VPWR Xr2c73_Y tuvex__inv_1
Xr2c74 VGND VPWR tuvex__tap_1
Xr2c75 Xr2c75_A VGND VGND VPWR VPWR Xr2c75_Y tuvex__inv_1
Xr2c76 Xr2c76_CLK Xr2c76_D Xr2c76_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c77 Xr2c77_A VGND VGND VPWR VPWR Xr2c77_Y tuvex__inv_1
Xr2c78 VGND VPWR tuvex__tap_1
Xr2c79 Xr2c79_A VGND VGND VPWR VPWR Xr2c79_Y tuvex__inv_1
Xr2c80 Xr2c80_CLK Xr2c80_D Xr2c80_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c81 Xr2c81_CLK Xr2c81_D Xr2c81_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c82 VGND VPWR tuvex__tap_1
Xr2c83 Xr2c83_CLK Xr2c83_D Xr2c83_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c84 Xr2c84_CLK Xr2c84_D Xr2c84_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c85 VGND VPWR tuvex__tap_1
Xr2c86 Xr2c86_CLK Xr2c86_D Xr2c86_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c87 Xr2c87_CLK Xr2c87_D Xr2c87_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c88 VGND VPWR tuvex__tap_1
Xr2c89 Xr2c89_CLK Xr2c89_D Xr2c89_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c90 Xr2c90_CLK Xr2c90_D Xr2c90_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c91 VGND VGND VPWR VPWR Xr2c91_HI Xr2c91_LO tuvex__tie_1
Xr2c92 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_catecorner
