* ==============================================================================
* tuvex_array_abutted.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/abutted.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__dff_tg_1.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_abutted VGND VPWR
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
Xr0c15 Xr0c15_CLK Xr0c15_D Xr0c15_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c16 VGND VPWR tuvex__tap_1
Xr0c17 VGND VPWR tuvex__tap_1
Xr0c18 Xr0c18_A VGND VGND VPWR VPWR Xr0c18_Y tuvex__inv_1
Xr0c19 VGND VPWR tuvex__tap_1
Xr0c20 Xr0c20_A VGND VGND VPWR VPWR Xr0c20_Y tuvex__inv_1
Xr0c21 VGND VPWR tuvex__tap_1
Xr0c22 VGND VGND VPWR VPWR Xr0c22_HI Xr0c22_LO tuvex__tie_1
Xr0c23 VGND VPWR tuvex__tap_1
Xr0c24 VGND VGND VPWR VPWR Xr0c24_HI Xr0c24_LO tuvex__tie_1
Xr0c25 VGND VPWR tuvex__tap_1
Xr0c26 Xr0c26_CLK Xr0c26_D Xr0c26_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c27 VGND VPWR tuvex__tap_1
Xr0c28 Xr0c28_CLK Xr0c28_D Xr0c28_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c29 Xr0c29_A VGND VGND VPWR VPWR Xr0c29_Y tuvex__inv_1
Xr0c30 Xr0c30_A VGND VGND VPWR VPWR Xr0c30_Y tuvex__inv_1
Xr0c31 Xr0c31_A VGND VGND VPWR VPWR Xr0c31_Y tuvex__inv_1
Xr0c32 Xr0c32_A VGND VGND VPWR VPWR Xr0c32_Y tuvex__inv_1
Xr0c33 VGND VGND VPWR VPWR Xr0c33_HI Xr0c33_LO tuvex__tie_1
Xr0c34 Xr0c34_A VGND VGND VPWR VPWR Xr0c34_Y tuvex__inv_1
Xr0c35 VGND VGND VPWR VPWR Xr0c35_HI Xr0c35_LO tuvex__tie_1
Xr0c36 Xr0c36_A VGND VGND VPWR VPWR Xr0c36_Y tuvex__inv_1
Xr0c37 VGND VPWR tuvex__tap_1
Xr0c38 Xr0c38_A VGND VGND VPWR VPWR Xr0c38_Y tuvex__inv_1
Xr0c39 Xr0c39_CLK Xr0c39_D Xr0c39_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c40 Xr0c40_A VGND VGND VPWR VPWR Xr0c40_Y tuvex__inv_1
Xr0c41 VGND VPWR tuvex__tap_1
Xr0c42 Xr0c42_A VGND VGND VPWR VPWR Xr0c42_Y tuvex__inv_1
Xr0c43 Xr0c43_CLK Xr0c43_D Xr0c43_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c44 Xr0c44_A VGND VGND VPWR VPWR Xr0c44_Y tuvex__inv_1
Xr0c45 Xr0c45_A VGND VGND VPWR VPWR Xr0c45_Y tuvex__inv_1
Xr0c46 VGND VGND VPWR VPWR Xr0c46_HI Xr0c46_LO tuvex__tie_1
Xr0c47 Xr0c47_A VGND VGND VPWR VPWR Xr0c47_Y tuvex__inv_1
Xr0c48 VGND VGND VPWR VPWR Xr0c48_HI Xr0c48_LO tuvex__tie_1
Xr0c49 Xr0c49_A VGND VGND VPWR VPWR Xr0c49_Y tuvex__inv_1
Xr0c50 VGND VPWR tuvex__tap_1
Xr0c51 Xr0c51_A VGND VGND VPWR VPWR Xr0c51_Y tuvex__inv_1
Xr0c52 Xr0c52_CLK Xr0c52_D Xr0c52_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c53 Xr0c53_A VGND VGND VPWR VPWR Xr0c53_Y tuvex__inv_1
Xr0c54 VGND VPWR tuvex__tap_1
Xr0c55 Xr0c55_A VGND VGND VPWR VPWR Xr0c55_Y tuvex__inv_1
Xr0c56 Xr0c56_CLK Xr0c56_D Xr0c56_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c57 VGND VGND VPWR VPWR Xr0c57_HI Xr0c57_LO tuvex__tie_1
Xr0c58 VGND VGND VPWR VPWR Xr0c58_HI Xr0c58_LO tuvex__tie_1
Xr0c59 VGND VGND VPWR VPWR Xr0c59_HI Xr0c59_LO tuvex__tie_1
Xr0c60 VGND VGND VPWR VPWR Xr0c60_HI Xr0c60_LO tuvex__tie_1
Xr0c61 VGND VPWR tuvex__tap_1
Xr0c62 VGND VGND VPWR VPWR Xr0c62_HI Xr0c62_LO tuvex__tie_1
Xr0c63 Xr0c63_CLK Xr0c63_D Xr0c63_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c64 VGND VGND VPWR VPWR Xr0c64_HI Xr0c64_LO tuvex__tie_1
Xr0c65 VGND VPWR tuvex__tap_1
Xr0c66 VGND VGND VPWR VPWR Xr0c66_HI Xr0c66_LO tuvex__tie_1
Xr0c67 Xr0c67_CLK Xr0c67_D Xr0c67_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c68 VGND VGND VPWR VPWR Xr0c68_HI Xr0c68_LO tuvex__tie_1
Xr0c69 VGND VGND VPWR VPWR Xr0c69_HI Xr0c69_LO tuvex__tie_1
Xr0c70 VGND VPWR tuvex__tap_1
Xr0c71 VGND VGND VPWR VPWR Xr0c71_HI Xr0c71_LO tuvex__tie_1
Xr0c72 Xr0c72_CLK Xr0c72_D Xr0c72_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c73 VGND VGND VPWR VPWR Xr0c73_HI Xr0c73_LO tuvex__tie_1
Xr0c74 VGND VPWR tuvex__tap_1
Xr0c75 VGND VGND VPWR VPWR Xr0c75_HI Xr0c75_LO tuvex__tie_1
Xr0c76 Xr0c76_CLK Xr0c76_D Xr0c76_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c77 Xr0c77_CLK Xr0c77_D Xr0c77_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c78 VGND VPWR tuvex__tap_1
Xr0c79 Xr0c79_CLK Xr0c79_D Xr0c79_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c80 Xr0c80_CLK Xr0c80_D Xr0c80_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c81 VGND VPWR tuvex__tap_1
Xr0c82 Xr0c82_CLK Xr0c82_D Xr0c82_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c83 Xr0c83_CLK Xr0c83_D Xr0c83_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c84 VGND VPWR tuvex__tap_1
Xr0c85 Xr0c85_CLK Xr0c85_D Xr0c85_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c86 Xr0c86_CLK Xr0c86_D Xr0c86_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr0c87 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr1c1 VGND VPWR tuvex__tap_1
Xr1c2 VGND VPWR tuvex__tap_1
Xr1c3 VGND VPWR tuvex__tap_1
Xr1c4 VGND VPWR tuvex__tap_1
Xr1c5 Xr1c5_A VGND VGND VPWR VPWR Xr1c5_Y tuvex__inv_1
Xr1c6 VGND VPWR tuvex__tap_1
Xr1c7 Xr1c7_A VGND VGND VPWR VPWR Xr1c7_Y tuvex__inv_1
Xr1c8 VGND VPWR tuvex__tap_1
Xr1c9 VGND VGND VPWR VPWR Xr1c9_HI Xr1c9_LO tuvex__tie_1
Xr1c10 VGND VPWR tuvex__tap_1
Xr1c11 VGND VGND VPWR VPWR Xr1c11_HI Xr1c11_LO tuvex__tie_1
Xr1c12 VGND VPWR tuvex__tap_1
Xr1c13 Xr1c13_CLK Xr1c13_D Xr1c13_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c14 VGND VPWR tuvex__tap_1
Xr1c15 Xr1c15_CLK Xr1c15_D Xr1c15_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c16 VGND VPWR tuvex__tap_1
Xr1c17 VGND VPWR tuvex__tap_1
Xr1c18 Xr1c18_A VGND VGND VPWR VPWR Xr1c18_Y tuvex__inv_1
Xr1c19 VGND VPWR tuvex__tap_1
Xr1c20 Xr1c20_A VGND VGND VPWR VPWR Xr1c20_Y tuvex__inv_1
Xr1c21 VGND VPWR tuvex__tap_1
Xr1c22 VGND VGND VPWR VPWR Xr1c22_HI Xr1c22_LO tuvex__tie_1
Xr1c23 VGND VPWR tuvex__tap_1
Xr1c24 VGND VGND VPWR VPWR Xr1c24_HI Xr1c24_LO tuvex__tie_1
Xr1c25 VGND VPWR tuvex__tap_1
Xr1c26 Xr1c26_CLK Xr1c26_D Xr1c26_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c27 VGND VPWR tuvex__tap_1
Xr1c28 Xr1c28_CLK Xr1c28_D Xr1c28_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c29 Xr1c29_A VGND VGND VPWR VPWR Xr1c29_Y tuvex__inv_1
Xr1c30 Xr1c30_A VGND VGND VPWR VPWR Xr1c30_Y tuvex__inv_1
Xr1c31 Xr1c31_A VGND VGND VPWR VPWR Xr1c31_Y tuvex__inv_1
Xr1c32 Xr1c32_A VGND VGND VPWR VPWR Xr1c32_Y tuvex__inv_1
Xr1c33 VGND VGND VPWR VPWR Xr1c33_HI Xr1c33_LO tuvex__tie_1
Xr1c34 Xr1c34_A VGND VGND VPWR VPWR Xr1c34_Y tuvex__inv_1
Xr1c35 VGND VGND VPWR VPWR Xr1c35_HI Xr1c35_LO tuvex__tie_1
Xr1c36 Xr1c36_A VGND VGND VPWR VPWR Xr1c36_Y tuvex__inv_1
Xr1c37 VGND VPWR tuvex__tap_1
Xr1c38 Xr1c38_A VGND VGND VPWR VPWR Xr1c38_Y tuvex__inv_1
Xr1c39 Xr1c39_CLK Xr1c39_D Xr1c39_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c40 Xr1c40_A VGND VGND VPWR VPWR Xr1c40_Y tuvex__inv_1
Xr1c41 VGND VPWR tuvex__tap_1
Xr1c42 Xr1c42_A VGND VGND VPWR VPWR Xr1c42_Y tuvex__inv_1
Xr1c43 Xr1c43_CLK Xr1c43_D Xr1c43_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c44 Xr1c44_A VGND VGND VPWR VPWR Xr1c44_Y tuvex__inv_1
Xr1c45 Xr1c45_A VGND VGND VPWR VPWR Xr1c45_Y tuvex__inv_1
Xr1c46 VGND VGND VPWR VPWR Xr1c46_HI Xr1c46_LO tuvex__tie_1
Xr1c47 Xr1c47_A VGND VGND VPWR VPWR Xr1c47_Y tuvex__inv_1
Xr1c48 VGND VGND VPWR VPWR Xr1c48_HI Xr1c48_LO tuvex__tie_1
Xr1c49 Xr1c49_A VGND VGND VPWR VPWR Xr1c49_Y tuvex__inv_1
Xr1c50 VGND VPWR tuvex__tap_1
Xr1c51 Xr1c51_A VGND VGND VPWR VPWR Xr1c51_Y tuvex__inv_1
Xr1c52 Xr1c52_CLK Xr1c52_D Xr1c52_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c53 Xr1c53_A VGND VGND VPWR VPWR Xr1c53_Y tuvex__inv_1
Xr1c54 VGND VPWR tuvex__tap_1
Xr1c55 Xr1c55_A VGND VGND VPWR VPWR Xr1c55_Y tuvex__inv_1
Xr1c56 Xr1c56_CLK Xr1c56_D Xr1c56_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c57 VGND VGND VPWR VPWR Xr1c57_HI Xr1c57_LO tuvex__tie_1
Xr1c58 VGND VGND VPWR VPWR Xr1c58_HI Xr1c58_LO tuvex__tie_1
Xr1c59 VGND VGND VPWR VPWR Xr1c59_HI Xr1c59_LO tuvex__tie_1
Xr1c60 VGND VGND VPWR VPWR Xr1c60_HI Xr1c60_LO tuvex__tie_1
Xr1c61 VGND VPWR tuvex__tap_1
Xr1c62 VGND VGND VPWR VPWR Xr1c62_HI Xr1c62_LO tuvex__tie_1
Xr1c63 Xr1c63_CLK Xr1c63_D Xr1c63_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c64 VGND VGND VPWR VPWR Xr1c64_HI Xr1c64_LO tuvex__tie_1
Xr1c65 VGND VPWR tuvex__tap_1
Xr1c66 VGND VGND VPWR VPWR Xr1c66_HI Xr1c66_LO tuvex__tie_1
Xr1c67 Xr1c67_CLK Xr1c67_D Xr1c67_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c68 VGND VGND VPWR VPWR Xr1c68_HI Xr1c68_LO tuvex__tie_1
Xr1c69 VGND VGND VPWR VPWR Xr1c69_HI Xr1c69_LO tuvex__tie_1
Xr1c70 VGND VPWR tuvex__tap_1
Xr1c71 VGND VGND VPWR VPWR Xr1c71_HI Xr1c71_LO tuvex__tie_1
Xr1c72 Xr1c72_CLK Xr1c72_D Xr1c72_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c73 VGND VGND VPWR VPWR Xr1c73_HI Xr1c73_LO tuvex__tie_1
Xr1c74 VGND VPWR tuvex__tap_1
Xr1c75 VGND VGND VPWR VPWR Xr1c75_HI Xr1c75_LO tuvex__tie_1
Xr1c76 Xr1c76_CLK Xr1c76_D Xr1c76_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c77 Xr1c77_CLK Xr1c77_D Xr1c77_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c78 VGND VPWR tuvex__tap_1
Xr1c79 Xr1c79_CLK Xr1c79_D Xr1c79_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c80 Xr1c80_CLK Xr1c80_D Xr1c80_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c81 VGND VPWR tuvex__tap_1
Xr1c82 Xr1c82_CLK Xr1c82_D Xr1c82_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c83 Xr1c83_CLK Xr1c83_D Xr1c83_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c84 VGND VPWR tuvex__tap_1
Xr1c85 Xr1c85_CLK Xr1c85_D Xr1c85_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c86 Xr1c86_CLK Xr1c86_D Xr1c86_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr1c87 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 VGND VPWR tuvex__tap_1
Xr2c2 VGND VPWR tuvex__tap_1
Xr2c3 VGND VPWR tuvex__tap_1
Xr2c4 VGND VPWR tuvex__tap_1
Xr2c5 Xr2c5_A VGND VGND VPWR VPWR Xr2c5_Y tuvex__inv_1
Xr2c6 VGND VPWR tuvex__tap_1
Xr2c7 Xr2c7_A VGND VGND VPWR VPWR Xr2c7_Y tuvex__inv_1
Xr2c8 VGND VPWR tuvex__tap_1
Xr2c9 VGND VGND VPWR VPWR Xr2c9_HI Xr2c9_LO tuvex__tie_1
Xr2c10 VGND VPWR tuvex__tap_1
Xr2c11 VGND VGND VPWR VPWR Xr2c11_HI Xr2c11_LO tuvex__tie_1
Xr2c12 VGND VPWR tuvex__tap_1
Xr2c13 Xr2c13_CLK Xr2c13_D Xr2c13_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c14 VGND VPWR tuvex__tap_1
Xr2c15 Xr2c15_CLK Xr2c15_D Xr2c15_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c16 VGND VPWR tuvex__tap_1
Xr2c17 VGND VPWR tuvex__tap_1
Xr2c18 Xr2c18_A VGND VGND VPWR VPWR Xr2c18_Y tuvex__inv_1
Xr2c19 VGND VPWR tuvex__tap_1
Xr2c20 Xr2c20_A VGND VGND VPWR VPWR Xr2c20_Y tuvex__inv_1
Xr2c21 VGND VPWR tuvex__tap_1
Xr2c22 VGND VGND VPWR VPWR Xr2c22_HI Xr2c22_LO tuvex__tie_1
Xr2c23 VGND VPWR tuvex__tap_1
Xr2c24 VGND VGND VPWR VPWR Xr2c24_HI Xr2c24_LO tuvex__tie_1
Xr2c25 VGND VPWR tuvex__tap_1
Xr2c26 Xr2c26_CLK Xr2c26_D Xr2c26_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c27 VGND VPWR tuvex__tap_1
Xr2c28 Xr2c28_CLK Xr2c28_D Xr2c28_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c29 Xr2c29_A VGND VGND VPWR VPWR Xr2c29_Y tuvex__inv_1
Xr2c30 Xr2c30_A VGND VGND VPWR VPWR Xr2c30_Y tuvex__inv_1
Xr2c31 Xr2c31_A VGND VGND VPWR VPWR Xr2c31_Y tuvex__inv_1
Xr2c32 Xr2c32_A VGND VGND VPWR VPWR Xr2c32_Y tuvex__inv_1
Xr2c33 VGND VGND VPWR VPWR Xr2c33_HI Xr2c33_LO tuvex__tie_1
Xr2c34 Xr2c34_A VGND VGND VPWR VPWR Xr2c34_Y tuvex__inv_1
Xr2c35 VGND VGND VPWR VPWR Xr2c35_HI Xr2c35_LO tuvex__tie_1
Xr2c36 Xr2c36_A VGND VGND VPWR VPWR Xr2c36_Y tuvex__inv_1
Xr2c37 VGND VPWR tuvex__tap_1
Xr2c38 Xr2c38_A VGND VGND VPWR VPWR Xr2c38_Y tuvex__inv_1
Xr2c39 Xr2c39_CLK Xr2c39_D Xr2c39_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c40 Xr2c40_A VGND VGND VPWR VPWR Xr2c40_Y tuvex__inv_1
Xr2c41 VGND VPWR tuvex__tap_1
Xr2c42 Xr2c42_A VGND VGND VPWR VPWR Xr2c42_Y tuvex__inv_1
Xr2c43 Xr2c43_CLK Xr2c43_D Xr2c43_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c44 Xr2c44_A VGND VGND VPWR VPWR Xr2c44_Y tuvex__inv_1
Xr2c45 Xr2c45_A VGND VGND VPWR VPWR Xr2c45_Y tuvex__inv_1
Xr2c46 VGND VGND VPWR VPWR Xr2c46_HI Xr2c46_LO tuvex__tie_1
Xr2c47 Xr2c47_A VGND VGND VPWR VPWR Xr2c47_Y tuvex__inv_1
Xr2c48 VGND VGND VPWR VPWR Xr2c48_HI Xr2c48_LO tuvex__tie_1
Xr2c49 Xr2c49_A VGND VGND VPWR VPWR Xr2c49_Y tuvex__inv_1
Xr2c50 VGND VPWR tuvex__tap_1
Xr2c51 Xr2c51_A VGND VGND VPWR VPWR Xr2c51_Y tuvex__inv_1
Xr2c52 Xr2c52_CLK Xr2c52_D Xr2c52_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c53 Xr2c53_A VGND VGND VPWR VPWR Xr2c53_Y tuvex__inv_1
Xr2c54 VGND VPWR tuvex__tap_1
Xr2c55 Xr2c55_A VGND VGND VPWR VPWR Xr2c55_Y tuvex__inv_1
Xr2c56 Xr2c56_CLK Xr2c56_D Xr2c56_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c57 VGND VGND VPWR VPWR Xr2c57_HI Xr2c57_LO tuvex__tie_1
Xr2c58 VGND VGND VPWR VPWR Xr2c58_HI Xr2c58_LO tuvex__tie_1
Xr2c59 VGND VGND VPWR VPWR Xr2c59_HI Xr2c59_LO tuvex__tie_1
Xr2c60 VGND VGND VPWR VPWR Xr2c60_HI Xr2c60_LO tuvex__tie_1
Xr2c61 VGND VPWR tuvex__tap_1
Xr2c62 VGND VGND VPWR VPWR Xr2c62_HI Xr2c62_LO tuvex__tie_1
Xr2c63 Xr2c63_CLK Xr2c63_D Xr2c63_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c64 VGND VGND VPWR VPWR Xr2c64_HI Xr2c64_LO tuvex__tie_1
Xr2c65 VGND VPWR tuvex__tap_1
Xr2c66 VGND VGND VPWR VPWR Xr2c66_HI Xr2c66_LO tuvex__tie_1
Xr2c67 Xr2c67_CLK Xr2c67_D Xr2c67_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c68 VGND VGND VPWR VPWR Xr2c68_HI Xr2c68_LO tuvex__tie_1
Xr2c69 VGND VGND VPWR VPWR Xr2c69_HI Xr2c69_LO tuvex__tie_1
Xr2c70 VGND VPWR tuvex__tap_1
Xr2c71 VGND VGND VPWR VPWR Xr2c71_HI Xr2c71_LO tuvex__tie_1
Xr2c72 Xr2c72_CLK Xr2c72_D Xr2c72_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c73 VGND VGND VPWR VPWR Xr2c73_HI Xr2c73_LO tuvex__tie_1
Xr2c74 VGND VPWR tuvex__tap_1
Xr2c75 VGND VGND VPWR VPWR Xr2c75_HI Xr2c75_LO tuvex__tie_1
Xr2c76 Xr2c76_CLK Xr2c76_D Xr2c76_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c77 Xr2c77_CLK Xr2c77_D Xr2c77_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c78 VGND VPWR tuvex__tap_1
Xr2c79 Xr2c79_CLK Xr2c79_D Xr2c79_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c80 Xr2c80_CLK Xr2c80_D Xr2c80_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c81 VGND VPWR tuvex__tap_1
Xr2c82 Xr2c82_CLK Xr2c82_D Xr2c82_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c83 Xr2c83_CLK Xr2c83_D Xr2c83_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c84 VGND VPWR tuvex__tap_1
Xr2c85 Xr2c85_CLK Xr2c85_D Xr2c85_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c86 Xr2c86_CLK Xr2c86_D Xr2c86_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr2c87 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_abutted
