* ==============================================================================
* tuvex_array_isolated_3.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/isolated_3.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__buf_1.cdl
.INCLUDE ../tuvex__clkbuf_1.cdl
.INCLUDE ../tuvex__dff_tg_1.cdl
.INCLUDE ../tuvex__fill_1.cdl
.INCLUDE ../tuvex__fill_2.cdl
.INCLUDE ../tuvex__fill_4.cdl
.INCLUDE ../tuvex__fill_8.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_isolated_3 VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 VGND VPWR tuvex__tap_1
Xr0c2 VGND VPWR tuvex__tap_1
Xr1c0 Xr1c0_A VGND VGND VPWR VPWR Xr1c0_Y tuvex__inv_1
Xr1c1 VGND VPWR tuvex__tap_1
Xr1c2 VGND VPWR tuvex__tap_1
Xr2c0 Xr2c0_A VGND VGND VPWR VPWR Xr2c0_Y tuvex__inv_1
Xr2c1 VGND VPWR tuvex__tap_1
Xr2c2 VGND VPWR tuvex__tap_1
Xr3c0 Xr3c0_CLK Xr3c0_D Xr3c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr3c1 VGND VPWR tuvex__tap_1
Xr3c2 VGND VPWR tuvex__tap_1
Xr4c0 Xr4c0_CLK Xr4c0_D Xr4c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr4c1 VGND VPWR tuvex__tap_1
Xr4c2 VGND VPWR tuvex__tap_1
Xr5c0 Xr5c0_A VGND VGND VPWR VPWR Xr5c0_X tuvex__clkbuf_1
Xr5c1 VGND VPWR tuvex__tap_1
Xr5c2 VGND VPWR tuvex__tap_1
Xr6c0 Xr6c0_A VGND VGND VPWR VPWR Xr6c0_X tuvex__clkbuf_1
Xr6c1 VGND VPWR tuvex__tap_1
Xr6c2 VGND VPWR tuvex__tap_1
Xr7c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr7c1 VGND VPWR tuvex__tap_1
Xr7c2 VGND VPWR tuvex__tap_1
Xr8c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr8c1 VGND VPWR tuvex__tap_1
Xr8c2 VGND VPWR tuvex__tap_1
Xr9c0 Xr9c0_A VGND VGND VPWR VPWR Xr9c0_Y tuvex__inv_1
Xr9c1 VGND VPWR tuvex__tap_1
Xr9c2 VGND VPWR tuvex__tap_1
Xr10c0 Xr10c0_A VGND VGND VPWR VPWR Xr10c0_Y tuvex__inv_1
Xr10c1 VGND VPWR tuvex__tap_1
Xr10c2 VGND VPWR tuvex__tap_1
Xr11c0 Xr11c0_CLK Xr11c0_D Xr11c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr11c1 VGND VPWR tuvex__tap_1
Xr11c2 VGND VPWR tuvex__tap_1
Xr12c0 Xr12c0_CLK Xr12c0_D Xr12c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr12c1 VGND VPWR tuvex__tap_1
Xr12c2 VGND VPWR tuvex__tap_1
Xr13c0 Xr13c0_A VGND VGND VPWR VPWR Xr13c0_X tuvex__clkbuf_1
Xr13c1 VGND VPWR tuvex__tap_1
Xr13c2 VGND VPWR tuvex__tap_1
Xr14c0 Xr14c0_A VGND VGND VPWR VPWR Xr14c0_X tuvex__clkbuf_1
Xr14c1 VGND VPWR tuvex__tap_1
Xr14c2 VGND VPWR tuvex__tap_1
Xr15c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr15c1 VGND VPWR tuvex__tap_1
Xr15c2 VGND VPWR tuvex__tap_1
Xr16c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr16c1 VGND VPWR tuvex__tap_1
Xr16c2 Xr16c2_A VGND VGND VPWR VPWR Xr16c2_Y tuvex__inv_1
Xr17c0 VGND VPWR tuvex__tap_1
Xr17c1 VGND VPWR tuvex__tap_1
Xr17c2 Xr17c2_A VGND VGND VPWR VPWR Xr17c2_Y tuvex__inv_1
Xr18c0 VGND VPWR tuvex__tap_1
Xr18c1 VGND VPWR tuvex__tap_1
Xr18c2 Xr18c2_A VGND VGND VPWR VPWR Xr18c2_Y tuvex__inv_1
Xr19c0 VGND VGND VPWR VPWR Xr19c0_HI Xr19c0_LO tuvex__tie_1
Xr19c1 VGND VPWR tuvex__tap_1
Xr19c2 Xr19c2_A VGND VGND VPWR VPWR Xr19c2_Y tuvex__inv_1
Xr20c0 VGND VGND VPWR VPWR Xr20c0_HI Xr20c0_LO tuvex__tie_1
Xr20c1 VGND VPWR tuvex__tap_1
Xr20c2 Xr20c2_A VGND VGND VPWR VPWR Xr20c2_Y tuvex__inv_1
Xr21c0 Xr21c0_A VGND VGND VPWR VPWR Xr21c0_X tuvex__buf_1
Xr21c1 VGND VPWR tuvex__tap_1
Xr21c2 Xr21c2_A VGND VGND VPWR VPWR Xr21c2_Y tuvex__inv_1
Xr22c0 Xr22c0_A VGND VGND VPWR VPWR Xr22c0_X tuvex__buf_1
Xr22c1 VGND VPWR tuvex__tap_1
Xr22c2 Xr22c2_A VGND VGND VPWR VPWR Xr22c2_Y tuvex__inv_1
Xr23c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr23c1 VGND VPWR tuvex__tap_1
Xr23c2 Xr23c2_A VGND VGND VPWR VPWR Xr23c2_Y tuvex__inv_1
Xr24c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr24c1 VGND VPWR tuvex__tap_1
Xr24c2 Xr24c2_A VGND VGND VPWR VPWR Xr24c2_Y tuvex__inv_1
Xr25c0 VGND VPWR tuvex__tap_1
Xr25c1 VGND VPWR tuvex__tap_1
Xr25c2 Xr25c2_A VGND VGND VPWR VPWR Xr25c2_Y tuvex__inv_1
Xr26c0 VGND VPWR tuvex__tap_1
Xr26c1 VGND VPWR tuvex__tap_1
Xr26c2 Xr26c2_A VGND VGND VPWR VPWR Xr26c2_Y tuvex__inv_1
Xr27c0 VGND VGND VPWR VPWR Xr27c0_HI Xr27c0_LO tuvex__tie_1
Xr27c1 VGND VPWR tuvex__tap_1
Xr27c2 Xr27c2_A VGND VGND VPWR VPWR Xr27c2_Y tuvex__inv_1
Xr28c0 VGND VGND VPWR VPWR Xr28c0_HI Xr28c0_LO tuvex__tie_1
Xr28c1 VGND VPWR tuvex__tap_1
Xr28c2 Xr28c2_A VGND VGND VPWR VPWR Xr28c2_Y tuvex__inv_1
Xr29c0 Xr29c0_A VGND VGND VPWR VPWR Xr29c0_X tuvex__buf_1
Xr29c1 VGND VPWR tuvex__tap_1
Xr29c2 Xr29c2_A VGND VGND VPWR VPWR Xr29c2_Y tuvex__inv_1
Xr30c0 Xr30c0_A VGND VGND VPWR VPWR Xr30c0_X tuvex__buf_1
Xr30c1 VGND VPWR tuvex__tap_1
Xr30c2 Xr30c2_A VGND VGND VPWR VPWR Xr30c2_Y tuvex__inv_1
Xr31c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr31c1 VGND VPWR tuvex__tap_1
Xr31c2 Xr31c2_A VGND VGND VPWR VPWR Xr31c2_Y tuvex__inv_1
Xr32c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr32c1 VGND VPWR tuvex__tap_1
Xr32c2 VGND VGND VPWR VPWR Xr32c2_HI Xr32c2_LO tuvex__tie_1
Xr33c0 Xr33c0_A VGND VGND VPWR VPWR Xr33c0_Y tuvex__inv_1
Xr33c1 VGND VPWR tuvex__tap_1
Xr33c2 VGND VGND VPWR VPWR Xr33c2_HI Xr33c2_LO tuvex__tie_1
Xr34c0 Xr34c0_A VGND VGND VPWR VPWR Xr34c0_Y tuvex__inv_1
Xr34c1 VGND VPWR tuvex__tap_1
Xr34c2 VGND VGND VPWR VPWR Xr34c2_HI Xr34c2_LO tuvex__tie_1
Xr35c0 Xr35c0_CLK Xr35c0_D Xr35c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr35c1 VGND VPWR tuvex__tap_1
Xr35c2 VGND VGND VPWR VPWR Xr35c2_HI Xr35c2_LO tuvex__tie_1
Xr36c0 Xr36c0_CLK Xr36c0_D Xr36c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr36c1 VGND VPWR tuvex__tap_1
Xr36c2 VGND VGND VPWR VPWR Xr36c2_HI Xr36c2_LO tuvex__tie_1
Xr37c0 Xr37c0_A VGND VGND VPWR VPWR Xr37c0_X tuvex__clkbuf_1
Xr37c1 VGND VPWR tuvex__tap_1
Xr37c2 VGND VGND VPWR VPWR Xr37c2_HI Xr37c2_LO tuvex__tie_1
Xr38c0 Xr38c0_A VGND VGND VPWR VPWR Xr38c0_X tuvex__clkbuf_1
Xr38c1 VGND VPWR tuvex__tap_1
Xr38c2 VGND VGND VPWR VPWR Xr38c2_HI Xr38c2_LO tuvex__tie_1
Xr39c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr39c1 VGND VPWR tuvex__tap_1
Xr39c2 VGND VGND VPWR VPWR Xr39c2_HI Xr39c2_LO tuvex__tie_1
Xr40c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr40c1 VGND VPWR tuvex__tap_1
Xr40c2 VGND VGND VPWR VPWR Xr40c2_HI Xr40c2_LO tuvex__tie_1
Xr41c0 Xr41c0_A VGND VGND VPWR VPWR Xr41c0_Y tuvex__inv_1
Xr41c1 VGND VPWR tuvex__tap_1
Xr41c2 VGND VGND VPWR VPWR Xr41c2_HI Xr41c2_LO tuvex__tie_1
Xr42c0 Xr42c0_A VGND VGND VPWR VPWR Xr42c0_Y tuvex__inv_1
Xr42c1 VGND VPWR tuvex__tap_1
Xr42c2 VGND VGND VPWR VPWR Xr42c2_HI Xr42c2_LO tuvex__tie_1
Xr43c0 Xr43c0_CLK Xr43c0_D Xr43c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr43c1 VGND VPWR tuvex__tap_1
Xr43c2 VGND VGND VPWR VPWR Xr43c2_HI Xr43c2_LO tuvex__tie_1
Xr44c0 Xr44c0_CLK Xr44c0_D Xr44c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr44c1 VGND VPWR tuvex__tap_1
Xr44c2 VGND VGND VPWR VPWR Xr44c2_HI Xr44c2_LO tuvex__tie_1
Xr45c0 Xr45c0_A VGND VGND VPWR VPWR Xr45c0_X tuvex__clkbuf_1
Xr45c1 VGND VPWR tuvex__tap_1
Xr45c2 VGND VGND VPWR VPWR Xr45c2_HI Xr45c2_LO tuvex__tie_1
Xr46c0 Xr46c0_A VGND VGND VPWR VPWR Xr46c0_X tuvex__clkbuf_1
Xr46c1 VGND VPWR tuvex__tap_1
Xr46c2 VGND VGND VPWR VPWR Xr46c2_HI Xr46c2_LO tuvex__tie_1
Xr47c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr47c1 VGND VPWR tuvex__tap_1
Xr47c2 VGND VGND VPWR VPWR Xr47c2_HI Xr47c2_LO tuvex__tie_1
Xr48c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr48c1 VGND VPWR tuvex__tap_1
Xr48c2 Xr48c2_CLK Xr48c2_D Xr48c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr49c0 VGND VPWR tuvex__tap_1
Xr49c1 VGND VPWR tuvex__tap_1
Xr49c2 Xr49c2_CLK Xr49c2_D Xr49c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr50c0 VGND VPWR tuvex__tap_1
Xr50c1 VGND VPWR tuvex__tap_1
Xr50c2 Xr50c2_CLK Xr50c2_D Xr50c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr51c0 VGND VGND VPWR VPWR Xr51c0_HI Xr51c0_LO tuvex__tie_1
Xr51c1 VGND VPWR tuvex__tap_1
Xr51c2 Xr51c2_CLK Xr51c2_D Xr51c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr52c0 VGND VGND VPWR VPWR Xr52c0_HI Xr52c0_LO tuvex__tie_1
Xr52c1 VGND VPWR tuvex__tap_1
Xr52c2 Xr52c2_CLK Xr52c2_D Xr52c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr53c0 Xr53c0_A VGND VGND VPWR VPWR Xr53c0_X tuvex__buf_1
Xr53c1 VGND VPWR tuvex__tap_1
Xr53c2 Xr53c2_CLK Xr53c2_D Xr53c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr54c0 Xr54c0_A VGND VGND VPWR VPWR Xr54c0_X tuvex__buf_1
Xr54c1 VGND VPWR tuvex__tap_1
Xr54c2 Xr54c2_CLK Xr54c2_D Xr54c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr55c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr55c1 VGND VPWR tuvex__tap_1
Xr55c2 Xr55c2_CLK Xr55c2_D Xr55c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr56c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr56c1 VGND VPWR tuvex__tap_1
Xr56c2 Xr56c2_CLK Xr56c2_D Xr56c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr57c0 VGND VPWR tuvex__tap_1
Xr57c1 VGND VPWR tuvex__tap_1
Xr57c2 Xr57c2_CLK Xr57c2_D Xr57c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr58c0 VGND VPWR tuvex__tap_1
Xr58c1 VGND VPWR tuvex__tap_1
Xr58c2 Xr58c2_CLK Xr58c2_D Xr58c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr59c0 VGND VGND VPWR VPWR Xr59c0_HI Xr59c0_LO tuvex__tie_1
Xr59c1 VGND VPWR tuvex__tap_1
Xr59c2 Xr59c2_CLK Xr59c2_D Xr59c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr60c0 VGND VGND VPWR VPWR Xr60c0_HI Xr60c0_LO tuvex__tie_1
Xr60c1 VGND VPWR tuvex__tap_1
Xr60c2 Xr60c2_CLK Xr60c2_D Xr60c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr61c0 Xr61c0_A VGND VGND VPWR VPWR Xr61c0_X tuvex__buf_1
Xr61c1 VGND VPWR tuvex__tap_1
Xr61c2 Xr61c2_CLK Xr61c2_D Xr61c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr62c0 Xr62c0_A VGND VGND VPWR VPWR Xr62c0_X tuvex__buf_1
Xr62c1 VGND VPWR tuvex__tap_1
Xr62c2 Xr62c2_CLK Xr62c2_D Xr62c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr63c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr63c1 VGND VPWR tuvex__tap_1
Xr63c2 Xr63c2_CLK Xr63c2_D Xr63c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr64c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr64c1 VGND VPWR tuvex__tap_1
Xr64c2 Xr64c2_A VGND VGND VPWR VPWR Xr64c2_X tuvex__buf_1
Xr65c0 Xr65c0_A VGND VGND VPWR VPWR Xr65c0_Y tuvex__inv_1
Xr65c1 VGND VPWR tuvex__tap_1
Xr65c2 Xr65c2_A VGND VGND VPWR VPWR Xr65c2_X tuvex__buf_1
Xr66c0 Xr66c0_A VGND VGND VPWR VPWR Xr66c0_Y tuvex__inv_1
Xr66c1 VGND VPWR tuvex__tap_1
Xr66c2 Xr66c2_A VGND VGND VPWR VPWR Xr66c2_X tuvex__buf_1
Xr67c0 Xr67c0_CLK Xr67c0_D Xr67c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr67c1 VGND VPWR tuvex__tap_1
Xr67c2 Xr67c2_A VGND VGND VPWR VPWR Xr67c2_X tuvex__buf_1
Xr68c0 Xr68c0_CLK Xr68c0_D Xr68c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr68c1 VGND VPWR tuvex__tap_1
Xr68c2 Xr68c2_A VGND VGND VPWR VPWR Xr68c2_X tuvex__buf_1
Xr69c0 Xr69c0_A VGND VGND VPWR VPWR Xr69c0_X tuvex__clkbuf_1
Xr69c1 VGND VPWR tuvex__tap_1
Xr69c2 Xr69c2_A VGND VGND VPWR VPWR Xr69c2_X tuvex__buf_1
Xr70c0 Xr70c0_A VGND VGND VPWR VPWR Xr70c0_X tuvex__clkbuf_1
Xr70c1 VGND VPWR tuvex__tap_1
Xr70c2 Xr70c2_A VGND VGND VPWR VPWR Xr70c2_X tuvex__buf_1
Xr71c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr71c1 VGND VPWR tuvex__tap_1
Xr71c2 Xr71c2_A VGND VGND VPWR VPWR Xr71c2_X tuvex__buf_1
Xr72c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr72c1 VGND VPWR tuvex__tap_1
Xr72c2 Xr72c2_A VGND VGND VPWR VPWR Xr72c2_X tuvex__buf_1
Xr73c0 Xr73c0_A VGND VGND VPWR VPWR Xr73c0_Y tuvex__inv_1
Xr73c1 VGND VPWR tuvex__tap_1
Xr73c2 Xr73c2_A VGND VGND VPWR VPWR Xr73c2_X tuvex__buf_1
Xr74c0 Xr74c0_A VGND VGND VPWR VPWR Xr74c0_Y tuvex__inv_1
Xr74c1 VGND VPWR tuvex__tap_1
Xr74c2 Xr74c2_A VGND VGND VPWR VPWR Xr74c2_X tuvex__buf_1
Xr75c0 Xr75c0_CLK Xr75c0_D Xr75c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr75c1 VGND VPWR tuvex__tap_1
Xr75c2 Xr75c2_A VGND VGND VPWR VPWR Xr75c2_X tuvex__buf_1
Xr76c0 Xr76c0_CLK Xr76c0_D Xr76c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr76c1 VGND VPWR tuvex__tap_1
Xr76c2 Xr76c2_A VGND VGND VPWR VPWR Xr76c2_X tuvex__buf_1
Xr77c0 Xr77c0_A VGND VGND VPWR VPWR Xr77c0_X tuvex__clkbuf_1
Xr77c1 VGND VPWR tuvex__tap_1
Xr77c2 Xr77c2_A VGND VGND VPWR VPWR Xr77c2_X tuvex__buf_1
Xr78c0 Xr78c0_A VGND VGND VPWR VPWR Xr78c0_X tuvex__clkbuf_1
Xr78c1 VGND VPWR tuvex__tap_1
Xr78c2 Xr78c2_A VGND VGND VPWR VPWR Xr78c2_X tuvex__buf_1
Xr79c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr79c1 VGND VPWR tuvex__tap_1
Xr79c2 Xr79c2_A VGND VGND VPWR VPWR Xr79c2_X tuvex__buf_1
Xr80c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr80c1 VGND VPWR tuvex__tap_1
Xr80c2 Xr80c2_A VGND VGND VPWR VPWR Xr80c2_X tuvex__clkbuf_1
Xr81c0 VGND VPWR tuvex__tap_1
Xr81c1 VGND VPWR tuvex__tap_1
Xr81c2 Xr81c2_A VGND VGND VPWR VPWR Xr81c2_X tuvex__clkbuf_1
Xr82c0 VGND VPWR tuvex__tap_1
Xr82c1 VGND VPWR tuvex__tap_1
Xr82c2 Xr82c2_A VGND VGND VPWR VPWR Xr82c2_X tuvex__clkbuf_1
Xr83c0 VGND VGND VPWR VPWR Xr83c0_HI Xr83c0_LO tuvex__tie_1
Xr83c1 VGND VPWR tuvex__tap_1
Xr83c2 Xr83c2_A VGND VGND VPWR VPWR Xr83c2_X tuvex__clkbuf_1
Xr84c0 VGND VGND VPWR VPWR Xr84c0_HI Xr84c0_LO tuvex__tie_1
Xr84c1 VGND VPWR tuvex__tap_1
Xr84c2 Xr84c2_A VGND VGND VPWR VPWR Xr84c2_X tuvex__clkbuf_1
Xr85c0 Xr85c0_A VGND VGND VPWR VPWR Xr85c0_X tuvex__buf_1
Xr85c1 VGND VPWR tuvex__tap_1
Xr85c2 Xr85c2_A VGND VGND VPWR VPWR Xr85c2_X tuvex__clkbuf_1
Xr86c0 Xr86c0_A VGND VGND VPWR VPWR Xr86c0_X tuvex__buf_1
Xr86c1 VGND VPWR tuvex__tap_1
Xr86c2 Xr86c2_A VGND VGND VPWR VPWR Xr86c2_X tuvex__clkbuf_1
Xr87c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr87c1 VGND VPWR tuvex__tap_1
Xr87c2 Xr87c2_A VGND VGND VPWR VPWR Xr87c2_X tuvex__clkbuf_1
Xr88c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr88c1 VGND VPWR tuvex__tap_1
Xr88c2 Xr88c2_A VGND VGND VPWR VPWR Xr88c2_X tuvex__clkbuf_1
Xr89c0 VGND VPWR tuvex__tap_1
Xr89c1 VGND VPWR tuvex__tap_1
Xr89c2 Xr89c2_A VGND VGND VPWR VPWR Xr89c2_X tuvex__clkbuf_1
Xr90c0 VGND VPWR tuvex__tap_1
Xr90c1 VGND VPWR tuvex__tap_1
Xr90c2 Xr90c2_A VGND VGND VPWR VPWR Xr90c2_X tuvex__clkbuf_1
Xr91c0 VGND VGND VPWR VPWR Xr91c0_HI Xr91c0_LO tuvex__tie_1
Xr91c1 VGND VPWR tuvex__tap_1
Xr91c2 Xr91c2_A VGND VGND VPWR VPWR Xr91c2_X tuvex__clkbuf_1
Xr92c0 VGND VGND VPWR VPWR Xr92c0_HI Xr92c0_LO tuvex__tie_1
Xr92c1 VGND VPWR tuvex__tap_1
Xr92c2 Xr92c2_A VGND VGND VPWR VPWR Xr92c2_X tuvex__clkbuf_1
Xr93c0 Xr93c0_A VGND VGND VPWR VPWR Xr93c0_X tuvex__buf_1
Xr93c1 VGND VPWR tuvex__tap_1
Xr93c2 Xr93c2_A VGND VGND VPWR VPWR Xr93c2_X tuvex__clkbuf_1
Xr94c0 Xr94c0_A VGND VGND VPWR VPWR Xr94c0_X tuvex__buf_1
Xr94c1 VGND VPWR tuvex__tap_1
Xr94c2 Xr94c2_A VGND VGND VPWR VPWR Xr94c2_X tuvex__clkbuf_1
Xr95c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr95c1 VGND VPWR tuvex__tap_1
Xr95c2 Xr95c2_A VGND VGND VPWR VPWR Xr95c2_X tuvex__clkbuf_1
Xr96c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr96c1 VGND VPWR tuvex__tap_1
Xr96c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr97c0 Xr97c0_A VGND VGND VPWR VPWR Xr97c0_Y tuvex__inv_1
Xr97c1 VGND VPWR tuvex__tap_1
Xr97c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr98c0 Xr98c0_A VGND VGND VPWR VPWR Xr98c0_Y tuvex__inv_1
Xr98c1 VGND VPWR tuvex__tap_1
Xr98c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr99c0 Xr99c0_CLK Xr99c0_D Xr99c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr99c1 VGND VPWR tuvex__tap_1
Xr99c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr100c0 Xr100c0_CLK Xr100c0_D Xr100c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr100c1 VGND VPWR tuvex__tap_1
Xr100c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr101c0 Xr101c0_A VGND VGND VPWR VPWR Xr101c0_X tuvex__clkbuf_1
Xr101c1 VGND VPWR tuvex__tap_1
Xr101c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr102c0 Xr102c0_A VGND VGND VPWR VPWR Xr102c0_X tuvex__clkbuf_1
Xr102c1 VGND VPWR tuvex__tap_1
Xr102c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr103c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr103c1 VGND VPWR tuvex__tap_1
Xr103c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr104c0 VGND VGND VPWR VPWR tuvex__fill_8
Xr104c1 VGND VPWR tuvex__tap_1
Xr104c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr105c0 Xr105c0_A VGND VGND VPWR VPWR Xr105c0_Y tuvex__inv_1
Xr105c1 VGND VPWR tuvex__tap_1
Xr105c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr106c0 Xr106c0_A VGND VGND VPWR VPWR Xr106c0_Y tuvex__inv_1
Xr106c1 VGND VPWR tuvex__tap_1
Xr106c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr107c0 Xr107c0_CLK Xr107c0_D Xr107c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr107c1 VGND VPWR tuvex__tap_1
Xr107c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr108c0 Xr108c0_CLK Xr108c0_D Xr108c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr108c1 VGND VPWR tuvex__tap_1
Xr108c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr109c0 Xr109c0_A VGND VGND VPWR VPWR Xr109c0_X tuvex__clkbuf_1
Xr109c1 VGND VPWR tuvex__tap_1
Xr109c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr110c0 Xr110c0_A VGND VGND VPWR VPWR Xr110c0_X tuvex__clkbuf_1
Xr110c1 VGND VPWR tuvex__tap_1
Xr110c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr111c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr111c1 VGND VPWR tuvex__tap_1
Xr111c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr112c0 VGND VGND VPWR VPWR tuvex__fill_4
Xr112c1 VGND VPWR tuvex__tap_1
Xr112c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr113c0 VGND VPWR tuvex__tap_1
Xr113c1 VGND VPWR tuvex__tap_1
Xr113c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr114c0 VGND VPWR tuvex__tap_1
Xr114c1 VGND VPWR tuvex__tap_1
Xr114c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr115c0 VGND VGND VPWR VPWR Xr115c0_HI Xr115c0_LO tuvex__tie_1
Xr115c1 VGND VPWR tuvex__tap_1
Xr115c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr116c0 VGND VGND VPWR VPWR Xr116c0_HI Xr116c0_LO tuvex__tie_1
Xr116c1 VGND VPWR tuvex__tap_1
Xr116c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr117c0 Xr117c0_A VGND VGND VPWR VPWR Xr117c0_X tuvex__buf_1
Xr117c1 VGND VPWR tuvex__tap_1
Xr117c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr118c0 Xr118c0_A VGND VGND VPWR VPWR Xr118c0_X tuvex__buf_1
Xr118c1 VGND VPWR tuvex__tap_1
Xr118c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr119c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr119c1 VGND VPWR tuvex__tap_1
Xr119c2 VGND VGND VPWR VPWR tuvex__fill_4
Xr120c0 VGND VGND VPWR VPWR tuvex__fill_2
Xr120c1 VGND VPWR tuvex__tap_1
Xr120c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr121c0 VGND VPWR tuvex__tap_1
Xr121c1 VGND VPWR tuvex__tap_1
Xr121c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr122c0 VGND VPWR tuvex__tap_1
Xr122c1 VGND VPWR tuvex__tap_1
Xr122c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr123c0 VGND VGND VPWR VPWR Xr123c0_HI Xr123c0_LO tuvex__tie_1
Xr123c1 VGND VPWR tuvex__tap_1
Xr123c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr124c0 VGND VGND VPWR VPWR Xr124c0_HI Xr124c0_LO tuvex__tie_1
Xr124c1 VGND VPWR tuvex__tap_1
Xr124c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr125c0 Xr125c0_A VGND VGND VPWR VPWR Xr125c0_X tuvex__buf_1
Xr125c1 VGND VPWR tuvex__tap_1
Xr125c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr126c0 Xr126c0_A VGND VGND VPWR VPWR Xr126c0_X tuvex__buf_1
Xr126c1 VGND VPWR tuvex__tap_1
Xr126c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr127c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr127c1 VGND VPWR tuvex__tap_1
Xr127c2 VGND VGND VPWR VPWR tuvex__fill_8
Xr128c0 VGND VGND VPWR VPWR tuvex__fill_1
Xr128c1 VGND VPWR tuvex__tap_1
Xr128c2 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_isolated_3
