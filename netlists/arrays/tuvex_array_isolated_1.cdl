* ==============================================================================
* tuvex_array_isolated_1.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/isolated_1.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__buf_1.cdl
.INCLUDE ../tuvex__clkbuf_1.cdl
.INCLUDE ../tuvex__dff_c2mos_1.cdl
.INCLUDE ../tuvex__dff_tg_1.cdl
.INCLUDE ../tuvex__fill_1.cdl
.INCLUDE ../tuvex__fill_2.cdl
.INCLUDE ../tuvex__fill_4.cdl
.INCLUDE ../tuvex__fill_8.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_isolated_1 VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 VGND VPWR tuvex__tap_1
Xr0c2 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr1c1 VGND VPWR tuvex__tap_1
Xr1c2 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 VGND VPWR tuvex__tap_1
Xr2c2 VGND VPWR tuvex__tap_1
Xr3c0 Xr3c0_CLK Xr3c0_D Xr3c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr3c1 VGND VPWR tuvex__tap_1
Xr3c2 VGND VPWR tuvex__tap_1
Xr4c0 Xr4c0_CLK Xr4c0_D Xr4c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr4c1 VGND VPWR tuvex__tap_1
Xr4c2 VGND VPWR tuvex__tap_1
Xr5c0 Xr5c0_CLK Xr5c0_D Xr5c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr5c1 VGND VPWR tuvex__tap_1
Xr5c2 VGND VPWR tuvex__tap_1
Xr6c0 Xr6c0_CLK Xr6c0_D Xr6c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr6c1 VGND VPWR tuvex__tap_1
Xr6c2 VGND VPWR tuvex__tap_1
Xr7c0 VGND VPWR tuvex__tap_1
Xr7c1 VGND VPWR tuvex__tap_1
Xr7c2 VGND VPWR tuvex__tap_1
Xr8c0 VGND VPWR tuvex__tap_1
Xr8c1 VGND VPWR tuvex__tap_1
Xr8c2 VGND VPWR tuvex__tap_1
Xr9c0 Xr9c0_CLK Xr9c0_D Xr9c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr9c1 VGND VPWR tuvex__tap_1
Xr9c2 VGND VPWR tuvex__tap_1
Xr10c0 Xr10c0_CLK Xr10c0_D Xr10c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr10c1 VGND VPWR tuvex__tap_1
Xr10c2 VGND VPWR tuvex__tap_1
Xr11c0 Xr11c0_CLK Xr11c0_D Xr11c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr11c1 VGND VPWR tuvex__tap_1
Xr11c2 VGND VPWR tuvex__tap_1
Xr12c0 Xr12c0_CLK Xr12c0_D Xr12c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr12c1 VGND VPWR tuvex__tap_1
Xr12c2 Xr12c2_A VGND VGND VPWR VPWR Xr12c2_Y tuvex__inv_1
Xr13c0 VGND VGND VPWR VPWR Xr13c0_HI Xr13c0_LO tuvex__tie_1
Xr13c1 VGND VPWR tuvex__tap_1
Xr13c2 Xr13c2_A VGND VGND VPWR VPWR Xr13c2_Y tuvex__inv_1
Xr14c0 VGND VGND VPWR VPWR Xr14c0_HI Xr14c0_LO tuvex__tie_1
Xr14c1 VGND VPWR tuvex__tap_1
Xr14c2 Xr14c2_A VGND VGND VPWR VPWR Xr14c2_Y tuvex__inv_1
Xr15c0 Xr15c0_A VGND VGND VPWR VPWR Xr15c0_X tuvex__clkbuf_1
Xr15c1 VGND VPWR tuvex__tap_1
Xr15c2 Xr15c2_A VGND VGND VPWR VPWR Xr15c2_Y tuvex__inv_1
Xr16c0 Xr16c0_A VGND VGND VPWR VPWR Xr16c0_X tuvex__clkbuf_1
Xr16c1 VGND VPWR tuvex__tap_1
Xr16c2 Xr16c2_A VGND VGND VPWR VPWR Xr16c2_Y tuvex__inv_1
Xr17c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr17c1 VGND VPWR tuvex__tap_1
Xr17c2 Xr17c2_A VGND VGND VPWR VPWR Xr17c2_Y tuvex__inv_1
Xr18c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr18c1 VGND VPWR tuvex__tap_1
Xr18c2 Xr18c2_A VGND VGND VPWR VPWR Xr18c2_Y tuvex__inv_1
Xr19c0 VGND VGND VPWR VPWR Xr19c0_HI Xr19c0_LO tuvex__tie_1
Xr19c1 VGND VPWR tuvex__tap_1
Xr19c2 Xr19c2_A VGND VGND VPWR VPWR Xr19c2_Y tuvex__inv_1
Xr20c0 VGND VGND VPWR VPWR Xr20c0_HI Xr20c0_LO tuvex__tie_1
Xr20c1 VGND VPWR tuvex__tap_1
Xr20c2 Xr20c2_A VGND VGND VPWR VPWR Xr20c2_Y tuvex__inv_1
Xr21c0 Xr21c0_A VGND VGND VPWR VPWR Xr21c0_X tuvex__clkbuf_1
Xr21c1 VGND VPWR tuvex__tap_1
Xr21c2 Xr21c2_A VGND VGND VPWR VPWR Xr21c2_Y tuvex__inv_1
Xr22c0 Xr22c0_A VGND VGND VPWR VPWR Xr22c0_X tuvex__clkbuf_1
Xr22c1 VGND VPWR tuvex__tap_1
Xr22c2 Xr22c2_A VGND VGND VPWR VPWR Xr22c2_Y tuvex__inv_1
Xr23c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr23c1 VGND VPWR tuvex__tap_1
Xr23c2 Xr23c2_A VGND VGND VPWR VPWR Xr23c2_Y tuvex__inv_1
Xr24c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr24c1 VGND VPWR tuvex__tap_1
Xr24c2 VGND VGND VPWR VPWR Xr24c2_HI Xr24c2_LO tuvex__tie_1
Xr25c0 Xr25c0_A VGND VGND VPWR VPWR Xr25c0_Y tuvex__inv_1
Xr25c1 VGND VPWR tuvex__tap_1
Xr25c2 VGND VGND VPWR VPWR Xr25c2_HI Xr25c2_LO tuvex__tie_1
Xr26c0 Xr26c0_A VGND VGND VPWR VPWR Xr26c0_Y tuvex__inv_1
Xr26c1 VGND VPWR tuvex__tap_1
Xr26c2 VGND VGND VPWR VPWR Xr26c2_HI Xr26c2_LO tuvex__tie_1
Xr27c0 Xr27c0_A VGND VGND VPWR VPWR Xr27c0_X tuvex__buf_1
Xr27c1 VGND VPWR tuvex__tap_1
Xr27c2 VGND VGND VPWR VPWR Xr27c2_HI Xr27c2_LO tuvex__tie_1
Xr28c0 Xr28c0_A VGND VGND VPWR VPWR Xr28c0_X tuvex__buf_1
Xr28c1 VGND VPWR tuvex__tap_1
Xr28c2 VGND VGND VPWR VPWR Xr28c2_HI Xr28c2_LO tuvex__tie_1
Xr29c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr29c1 VGND VPWR tuvex__tap_1
Xr29c2 VGND VGND VPWR VPWR Xr29c2_HI Xr29c2_LO tuvex__tie_1
Xr30c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr30c1 VGND VPWR tuvex__tap_1
Xr30c2 VGND VGND VPWR VPWR Xr30c2_HI Xr30c2_LO tuvex__tie_1
Xr31c0 Xr31c0_A VGND VGND VPWR VPWR Xr31c0_Y tuvex__inv_1
Xr31c1 VGND VPWR tuvex__tap_1
Xr31c2 VGND VGND VPWR VPWR Xr31c2_HI Xr31c2_LO tuvex__tie_1
Xr32c0 Xr32c0_A VGND VGND VPWR VPWR Xr32c0_Y tuvex__inv_1
Xr32c1 VGND VPWR tuvex__tap_1
Xr32c2 VGND VGND VPWR VPWR Xr32c2_HI Xr32c2_LO tuvex__tie_1
Xr33c0 Xr33c0_A VGND VGND VPWR VPWR Xr33c0_X tuvex__buf_1
Xr33c1 VGND VPWR tuvex__tap_1
Xr33c2 VGND VGND VPWR VPWR Xr33c2_HI Xr33c2_LO tuvex__tie_1
Xr34c0 Xr34c0_A VGND VGND VPWR VPWR Xr34c0_X tuvex__buf_1
Xr34c1 VGND VPWR tuvex__tap_1
Xr34c2 VGND VGND VPWR VPWR Xr34c2_HI Xr34c2_LO tuvex__tie_1
Xr35c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr35c1 VGND VPWR tuvex__tap_1
Xr35c2 VGND VGND VPWR VPWR Xr35c2_HI Xr35c2_LO tuvex__tie_1
Xr36c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr36c1 VGND VPWR tuvex__tap_1
Xr36c2 Xr36c2_CLK Xr36c2_D Xr36c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr37c0 VGND VPWR tuvex__tap_1
Xr37c1 VGND VPWR tuvex__tap_1
Xr37c2 Xr37c2_CLK Xr37c2_D Xr37c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr38c0 VGND VPWR tuvex__tap_1
Xr38c1 VGND VPWR tuvex__tap_1
Xr38c2 Xr38c2_CLK Xr38c2_D Xr38c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr39c0 Xr39c0_CLK Xr39c0_D Xr39c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr39c1 VGND VPWR tuvex__tap_1
Xr39c2 Xr39c2_CLK Xr39c2_D Xr39c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr40c0 Xr40c0_CLK Xr40c0_D Xr40c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr40c1 VGND VPWR tuvex__tap_1
Xr40c2 Xr40c2_CLK Xr40c2_D Xr40c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr41c0 Xr41c0_CLK Xr41c0_D Xr41c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr41c1 VGND VPWR tuvex__tap_1
Xr41c2 Xr41c2_CLK Xr41c2_D Xr41c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr42c0 Xr42c0_CLK Xr42c0_D Xr42c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr42c1 VGND VPWR tuvex__tap_1
Xr42c2 Xr42c2_CLK Xr42c2_D Xr42c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr43c0 VGND VPWR tuvex__tap_1
Xr43c1 VGND VPWR tuvex__tap_1
Xr43c2 Xr43c2_CLK Xr43c2_D Xr43c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr44c0 VGND VPWR tuvex__tap_1
Xr44c1 VGND VPWR tuvex__tap_1
Xr44c2 Xr44c2_CLK Xr44c2_D Xr44c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr45c0 Xr45c0_CLK Xr45c0_D Xr45c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr45c1 VGND VPWR tuvex__tap_1
Xr45c2 Xr45c2_CLK Xr45c2_D Xr45c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr46c0 Xr46c0_CLK Xr46c0_D Xr46c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr46c1 VGND VPWR tuvex__tap_1
Xr46c2 Xr46c2_CLK Xr46c2_D Xr46c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr47c0 Xr47c0_CLK Xr47c0_D Xr47c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr47c1 VGND VPWR tuvex__tap_1
Xr47c2 Xr47c2_CLK Xr47c2_D Xr47c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr48c0 Xr48c0_CLK Xr48c0_D Xr48c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr48c1 VGND VPWR tuvex__tap_1
Xr48c2 Xr48c2_A VGND VGND VPWR VPWR Xr48c2_X tuvex__buf_1
Xr49c0 VGND VGND VPWR VPWR Xr49c0_HI Xr49c0_LO tuvex__tie_1
Xr49c1 VGND VPWR tuvex__tap_1
Xr49c2 Xr49c2_A VGND VGND VPWR VPWR Xr49c2_X tuvex__buf_1
Xr50c0 VGND VGND VPWR VPWR Xr50c0_HI Xr50c0_LO tuvex__tie_1
Xr50c1 VGND VPWR tuvex__tap_1
Xr50c2 Xr50c2_A VGND VGND VPWR VPWR Xr50c2_X tuvex__buf_1
Xr51c0 Xr51c0_A VGND VGND VPWR VPWR Xr51c0_X tuvex__clkbuf_1
Xr51c1 VGND VPWR tuvex__tap_1
Xr51c2 Xr51c2_A VGND VGND VPWR VPWR Xr51c2_X tuvex__buf_1
Xr52c0 Xr52c0_A VGND VGND VPWR VPWR Xr52c0_X tuvex__clkbuf_1
Xr52c1 VGND VPWR tuvex__tap_1
Xr52c2 Xr52c2_A VGND VGND VPWR VPWR Xr52c2_X tuvex__buf_1
Xr53c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr53c1 VGND VPWR tuvex__tap_1
Xr53c2 Xr53c2_A VGND VGND VPWR VPWR Xr53c2_X tuvex__buf_1
Xr54c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr54c1 VGND VPWR tuvex__tap_1
Xr54c2 Xr54c2_A VGND VGND VPWR VPWR Xr54c2_X tuvex__buf_1
Xr55c0 VGND VGND VPWR VPWR Xr55c0_HI Xr55c0_LO tuvex__tie_1
Xr55c1 VGND VPWR tuvex__tap_1
Xr55c2 Xr55c2_A VGND VGND VPWR VPWR Xr55c2_X tuvex__buf_1
Xr56c0 VGND VGND VPWR VPWR Xr56c0_HI Xr56c0_LO tuvex__tie_1
Xr56c1 VGND VPWR tuvex__tap_1
Xr56c2 Xr56c2_A VGND VGND VPWR VPWR Xr56c2_X tuvex__buf_1
Xr57c0 Xr57c0_A VGND VGND VPWR VPWR Xr57c0_X tuvex__clkbuf_1
Xr57c1 VGND VPWR tuvex__tap_1
Xr57c2 Xr57c2_A VGND VGND VPWR VPWR Xr57c2_X tuvex__buf_1
Xr58c0 Xr58c0_A VGND VGND VPWR VPWR Xr58c0_X tuvex__clkbuf_1
Xr58c1 VGND VPWR tuvex__tap_1
Xr58c2 Xr58c2_A VGND VGND VPWR VPWR Xr58c2_X tuvex__buf_1
Xr59c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr59c1 VGND VPWR tuvex__tap_1
Xr59c2 Xr59c2_A VGND VGND VPWR VPWR Xr59c2_X tuvex__buf_1
Xr60c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr60c1 VGND VPWR tuvex__tap_1
Xr60c2 Xr60c2_A VGND VGND VPWR VPWR Xr60c2_X tuvex__clkbuf_1
Xr61c0 Xr61c0_A VGND VGND VPWR VPWR Xr61c0_Y tuvex__inv_1
Xr61c1 VGND VPWR tuvex__tap_1
Xr61c2 Xr61c2_A VGND VGND VPWR VPWR Xr61c2_X tuvex__clkbuf_1
Xr62c0 Xr62c0_A VGND VGND VPWR VPWR Xr62c0_Y tuvex__inv_1
Xr62c1 VGND VPWR tuvex__tap_1
Xr62c2 Xr62c2_A VGND VGND VPWR VPWR Xr62c2_X tuvex__clkbuf_1
Xr63c0 Xr63c0_A VGND VGND VPWR VPWR Xr63c0_X tuvex__buf_1
Xr63c1 VGND VPWR tuvex__tap_1
Xr63c2 Xr63c2_A VGND VGND VPWR VPWR Xr63c2_X tuvex__clkbuf_1
Xr64c0 Xr64c0_A VGND VGND VPWR VPWR Xr64c0_X tuvex__buf_1
Xr64c1 VGND VPWR tuvex__tap_1
Xr64c2 Xr64c2_A VGND VGND VPWR VPWR Xr64c2_X tuvex__clkbuf_1
Xr65c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr65c1 VGND VPWR tuvex__tap_1
Xr65c2 Xr65c2_A VGND VGND VPWR VPWR Xr65c2_X tuvex__clkbuf_1
Xr66c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr66c1 VGND VPWR tuvex__tap_1
Xr66c2 Xr66c2_A VGND VGND VPWR VPWR Xr66c2_X tuvex__clkbuf_1
Xr67c0 Xr67c0_A VGND VGND VPWR VPWR Xr67c0_Y tuvex__inv_1
Xr67c1 VGND VPWR tuvex__tap_1
Xr67c2 Xr67c2_A VGND VGND VPWR VPWR Xr67c2_X tuvex__clkbuf_1
Xr68c0 Xr68c0_A VGND VGND VPWR VPWR Xr68c0_Y tuvex__inv_1
Xr68c1 VGND VPWR tuvex__tap_1
Xr68c2 Xr68c2_A VGND VGND VPWR VPWR Xr68c2_X tuvex__clkbuf_1
Xr69c0 Xr69c0_A VGND VGND VPWR VPWR Xr69c0_X tuvex__buf_1
Xr69c1 VGND VPWR tuvex__tap_1
Xr69c2 Xr69c2_A VGND VGND VPWR VPWR Xr69c2_X tuvex__clkbuf_1
Xr70c0 Xr70c0_A VGND VGND VPWR VPWR Xr70c0_X tuvex__buf_1
Xr70c1 VGND VPWR tuvex__tap_1
Xr70c2 Xr70c2_A VGND VGND VPWR VPWR Xr70c2_X tuvex__clkbuf_1
Xr71c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr71c1 VGND VPWR tuvex__tap_1
Xr71c2 Xr71c2_A VGND VGND VPWR VPWR Xr71c2_X tuvex__clkbuf_1
Xr72c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr72c1 VGND VPWR tuvex__tap_1
Xr72c2 Xr72c2_CLK Xr72c2_D Xr72c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr73c0 VGND VPWR tuvex__tap_1
Xr73c1 VGND VPWR tuvex__tap_1
Xr73c2 Xr73c2_CLK Xr73c2_D Xr73c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr74c0 VGND VPWR tuvex__tap_1
Xr74c1 VGND VPWR tuvex__tap_1
Xr74c2 Xr74c2_CLK Xr74c2_D Xr74c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr75c0 Xr75c0_CLK Xr75c0_D Xr75c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr75c1 VGND VPWR tuvex__tap_1
Xr75c2 Xr75c2_CLK Xr75c2_D Xr75c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr76c0 Xr76c0_CLK Xr76c0_D Xr76c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr76c1 VGND VPWR tuvex__tap_1
Xr76c2 Xr76c2_CLK Xr76c2_D Xr76c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr77c0 Xr77c0_CLK Xr77c0_D Xr77c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr77c1 VGND VPWR tuvex__tap_1
Xr77c2 Xr77c2_CLK Xr77c2_D Xr77c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr78c0 Xr78c0_CLK Xr78c0_D Xr78c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr78c1 VGND VPWR tuvex__tap_1
Xr78c2 Xr78c2_CLK Xr78c2_D Xr78c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr79c0 VGND VPWR tuvex__tap_1
Xr79c1 VGND VPWR tuvex__tap_1
Xr79c2 Xr79c2_CLK Xr79c2_D Xr79c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr80c0 VGND VPWR tuvex__tap_1
Xr80c1 VGND VPWR tuvex__tap_1
Xr80c2 Xr80c2_CLK Xr80c2_D Xr80c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr81c0 Xr81c0_CLK Xr81c0_D Xr81c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr81c1 VGND VPWR tuvex__tap_1
Xr81c2 Xr81c2_CLK Xr81c2_D Xr81c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr82c0 Xr82c0_CLK Xr82c0_D Xr82c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr82c1 VGND VPWR tuvex__tap_1
Xr82c2 Xr82c2_CLK Xr82c2_D Xr82c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr83c0 Xr83c0_CLK Xr83c0_D Xr83c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr83c1 VGND VPWR tuvex__tap_1
Xr83c2 Xr83c2_CLK Xr83c2_D Xr83c2_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr84c0 Xr84c0_CLK Xr84c0_D Xr84c0_Q VGND VGND VPWR VPWR tuvex__dff_c2mos_1
Xr84c1 VGND VPWR tuvex__tap_1
Xr84c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr85c0 VGND VGND VPWR VPWR Xr85c0_HI Xr85c0_LO tuvex__tie_1
Xr85c1 VGND VPWR tuvex__tap_1
Xr85c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr86c0 VGND VGND VPWR VPWR Xr86c0_HI Xr86c0_LO tuvex__tie_1
Xr86c1 VGND VPWR tuvex__tap_1
Xr86c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr87c0 Xr87c0_A VGND VGND VPWR VPWR Xr87c0_X tuvex__clkbuf_1
Xr87c1 VGND VPWR tuvex__tap_1
Xr87c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr88c0 Xr88c0_A VGND VGND VPWR VPWR Xr88c0_X tuvex__clkbuf_1
Xr88c1 VGND VPWR tuvex__tap_1
Xr88c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr89c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr89c1 VGND VPWR tuvex__tap_1
Xr89c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr90c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr90c1 VGND VPWR tuvex__tap_1
Xr90c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr91c0 VGND VGND VPWR VPWR Xr91c0_HI Xr91c0_LO tuvex__tie_1
Xr91c1 VGND VPWR tuvex__tap_1
Xr91c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr92c0 VGND VGND VPWR VPWR Xr92c0_HI Xr92c0_LO tuvex__tie_1
Xr92c1 VGND VPWR tuvex__tap_1
Xr92c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr93c0 Xr93c0_A VGND VGND VPWR VPWR Xr93c0_X tuvex__clkbuf_1
Xr93c1 VGND VPWR tuvex__tap_1
Xr93c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr94c0 Xr94c0_A VGND VGND VPWR VPWR Xr94c0_X tuvex__clkbuf_1
Xr94c1 VGND VPWR tuvex__tap_1
Xr94c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr95c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr95c1 VGND VPWR tuvex__tap_1
Xr95c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr96c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr96c1 VGND VPWR tuvex__tap_1
Xr96c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr97c0 Xr97c0_A VGND VGND VPWR VPWR Xr97c0_Y tuvex__inv_1
Xr97c1 VGND VPWR tuvex__tap_1
Xr97c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr98c0 Xr98c0_A VGND VGND VPWR VPWR Xr98c0_Y tuvex__inv_1
Xr98c1 VGND VPWR tuvex__tap_1
Xr98c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr99c0 Xr99c0_A VGND VGND VPWR VPWR Xr99c0_X tuvex__buf_1
Xr99c1 VGND VPWR tuvex__tap_1
Xr99c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr100c0 Xr100c0_A VGND VGND VPWR VPWR Xr100c0_X tuvex__buf_1
Xr100c1 VGND VPWR tuvex__tap_1
Xr100c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr101c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr101c1 VGND VPWR tuvex__tap_1
Xr101c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr102c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr102c1 VGND VPWR tuvex__tap_1
Xr102c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr103c0 Xr103c0_A VGND VGND VPWR VPWR Xr103c0_Y tuvex__inv_1
Xr103c1 VGND VPWR tuvex__tap_1
Xr103c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr104c0 Xr104c0_A VGND VGND VPWR VPWR Xr104c0_Y tuvex__inv_1
Xr104c1 VGND VPWR tuvex__tap_1
Xr104c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr105c0 Xr105c0_A VGND VGND VPWR VPWR Xr105c0_X tuvex__buf_1
Xr105c1 VGND VPWR tuvex__tap_1
Xr105c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr106c0 Xr106c0_A VGND VGND VPWR VPWR Xr106c0_X tuvex__buf_1
Xr106c1 VGND VPWR tuvex__tap_1
Xr106c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr107c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr107c1 VGND VPWR tuvex__tap_1
Xr107c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr108c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr108c1 VGND VPWR tuvex__tap_1
Xr108c2 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_isolated_1
