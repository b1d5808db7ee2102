* ==============================================================================
* tuvex_array_isolated.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/isolated.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__dff_tg_1.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_isolated VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 VGND VPWR tuvex__tap_1
Xr0c2 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr1c1 VGND VPWR tuvex__tap_1
Xr1c2 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 VGND VPWR tuvex__tap_1
Xr2c2 VGND VPWR tuvex__tap_1
Xr3c0 VGND VPWR tuvex__tap_1
Xr3c1 VGND VPWR tuvex__tap_1
Xr3c2 VGND VPWR tuvex__tap_1
Xr4c0 VGND VPWR tuvex__tap_1
Xr4c1 VGND VPWR tuvex__tap_1
Xr4c2 VGND VPWR tuvex__tap_1
Xr5c0 Xr5c0_A VGND VGND VPWR VPWR Xr5c0_Y tuvex__inv_1
Xr5c1 VGND VPWR tuvex__tap_1
Xr5c2 VGND VPWR tuvex__tap_1
Xr6c0 Xr6c0_A VGND VGND VPWR VPWR Xr6c0_Y tuvex__inv_1
Xr6c1 VGND VPWR tuvex__tap_1
Xr6c2 VGND VPWR tuvex__tap_1
Xr7c0 Xr7c0_A VGND VGND VPWR VPWR Xr7c0_Y tuvex__inv_1
Xr7c1 VGND VPWR tuvex__tap_1
Xr7c2 VGND VPWR tuvex__tap_1
Xr8c0 Xr8c0_A VGND VGND VPWR VPWR Xr8c0_Y tuvex__inv_1
Xr8c1 VGND VPWR tuvex__tap_1
Xr8c2 VGND VPWR tuvex__tap_1
Xr9c0 VGND VGND VPWR VPWR Xr9c0_HI Xr9c0_LO tuvex__tie_1
Xr9c1 VGND VPWR tuvex__tap_1
Xr9c2 VGND VPWR tuvex__tap_1
Xr10c0 VGND VGND VPWR VPWR Xr10c0_HI Xr10c0_LO tuvex__tie_1
Xr10c1 VGND VPWR tuvex__tap_1
Xr10c2 VGND VPWR tuvex__tap_1
Xr11c0 VGND VGND VPWR VPWR Xr11c0_HI Xr11c0_LO tuvex__tie_1
Xr11c1 VGND VPWR tuvex__tap_1
Xr11c2 VGND VPWR tuvex__tap_1
Xr12c0 VGND VGND VPWR VPWR Xr12c0_HI Xr12c0_LO tuvex__tie_1
Xr12c1 VGND VPWR tuvex__tap_1
Xr12c2 VGND VPWR tuvex__tap_1
Xr13c0 Xr13c0_CLK Xr13c0_D Xr13c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr13c1 VGND VPWR tuvex__tap_1
Xr13c2 VGND VPWR tuvex__tap_1
Xr14c0 Xr14c0_CLK Xr14c0_D Xr14c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr14c1 VGND VPWR tuvex__tap_1
Xr14c2 VGND VPWR tuvex__tap_1
Xr15c0 Xr15c0_CLK Xr15c0_D Xr15c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr15c1 VGND VPWR tuvex__tap_1
Xr15c2 VGND VPWR tuvex__tap_1
Xr16c0 Xr16c0_CLK Xr16c0_D Xr16c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr16c1 VGND VPWR tuvex__tap_1
Xr16c2 VGND VPWR tuvex__tap_1
Xr17c0 VGND VPWR tuvex__tap_1
Xr17c1 VGND VPWR tuvex__tap_1
Xr17c2 VGND VPWR tuvex__tap_1
Xr18c0 VGND VPWR tuvex__tap_1
Xr18c1 VGND VPWR tuvex__tap_1
Xr18c2 VGND VPWR tuvex__tap_1
Xr19c0 VGND VPWR tuvex__tap_1
Xr19c1 VGND VPWR tuvex__tap_1
Xr19c2 VGND VPWR tuvex__tap_1
Xr20c0 VGND VPWR tuvex__tap_1
Xr20c1 VGND VPWR tuvex__tap_1
Xr20c2 VGND VPWR tuvex__tap_1
Xr21c0 Xr21c0_A VGND VGND VPWR VPWR Xr21c0_Y tuvex__inv_1
Xr21c1 VGND VPWR tuvex__tap_1
Xr21c2 VGND VPWR tuvex__tap_1
Xr22c0 Xr22c0_A VGND VGND VPWR VPWR Xr22c0_Y tuvex__inv_1
Xr22c1 VGND VPWR tuvex__tap_1
Xr22c2 VGND VPWR tuvex__tap_1
Xr23c0 Xr23c0_A VGND VGND VPWR VPWR Xr23c0_Y tuvex__inv_1
Xr23c1 VGND VPWR tuvex__tap_1
Xr23c2 VGND VPWR tuvex__tap_1
Xr24c0 Xr24c0_A VGND VGND VPWR VPWR Xr24c0_Y tuvex__inv_1
Xr24c1 VGND VPWR tuvex__tap_1
Xr24c2 VGND VPWR tuvex__tap_1
Xr25c0 VGND VGND VPWR VPWR Xr25c0_HI Xr25c0_LO tuvex__tie_1
Xr25c1 VGND VPWR tuvex__tap_1
Xr25c2 VGND VPWR tuvex__tap_1
Xr26c0 VGND VGND VPWR VPWR Xr26c0_HI Xr26c0_LO tuvex__tie_1
Xr26c1 VGND VPWR tuvex__tap_1
Xr26c2 VGND VPWR tuvex__tap_1
Xr27c0 VGND VGND VPWR VPWR Xr27c0_HI Xr27c0_LO tuvex__tie_1
Xr27c1 VGND VPWR tuvex__tap_1
Xr27c2 VGND VPWR tuvex__tap_1
Xr28c0 VGND VGND VPWR VPWR Xr28c0_HI Xr28c0_LO tuvex__tie_1
Xr28c1 VGND VPWR tuvex__tap_1
Xr28c2 VGND VPWR tuvex__tap_1
Xr29c0 Xr29c0_CLK Xr29c0_D Xr29c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr29c1 VGND VPWR tuvex__tap_1
Xr29c2 VGND VPWR tuvex__tap_1
Xr30c0 Xr30c0_CLK Xr30c0_D Xr30c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr30c1 VGND VPWR tuvex__tap_1
Xr30c2 VGND VPWR tuvex__tap_1
Xr31c0 Xr31c0_CLK Xr31c0_D Xr31c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr31c1 VGND VPWR tuvex__tap_1
Xr31c2 VGND VPWR tuvex__tap_1
Xr32c0 Xr32c0_CLK Xr32c0_D Xr32c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr32c1 VGND VPWR tuvex__tap_1
Xr32c2 Xr32c2_A VGND VGND VPWR VPWR Xr32c2_Y tuvex__inv_1
Xr33c0 VGND VPWR tuvex__tap_1
Xr33c1 VGND VPWR tuvex__tap_1
Xr33c2 Xr33c2_A VGND VGND VPWR VPWR Xr33c2_Y tuvex__inv_1
Xr34c0 VGND VPWR tuvex__tap_1
Xr34c1 VGND VPWR tuvex__tap_1
Xr34c2 Xr34c2_A VGND VGND VPWR VPWR Xr34c2_Y tuvex__inv_1
Xr35c0 VGND VPWR tuvex__tap_1
Xr35c1 VGND VPWR tuvex__tap_1
Xr35c2 Xr35c2_A VGND VGND VPWR VPWR Xr35c2_Y tuvex__inv_1
Xr36c0 VGND VPWR tuvex__tap_1
Xr36c1 VGND VPWR tuvex__tap_1
Xr36c2 Xr36c2_A VGND VGND VPWR VPWR Xr36c2_Y tuvex__inv_1
Xr37c0 Xr37c0_A VGND VGND VPWR VPWR Xr37c0_Y tuvex__inv_1
Xr37c1 VGND VPWR tuvex__tap_1
Xr37c2 Xr37c2_A VGND VGND VPWR VPWR Xr37c2_Y tuvex__inv_1
Xr38c0 Xr38c0_A VGND VGND VPWR VPWR Xr38c0_Y tuvex__inv_1
Xr38c1 VGND VPWR tuvex__tap_1
Xr38c2 Xr38c2_A VGND VGND VPWR VPWR Xr38c2_Y tuvex__inv_1
Xr39c0 Xr39c0_A VGND VGND VPWR VPWR Xr39c0_Y tuvex__inv_1
Xr39c1 VGND VPWR tuvex__tap_1
Xr39c2 Xr39c2_A VGND VGND VPWR VPWR Xr39c2_Y tuvex__inv_1
Xr40c0 Xr40c0_A VGND VGND VPWR VPWR Xr40c0_Y tuvex__inv_1
Xr40c1 VGND VPWR tuvex__tap_1
Xr40c2 Xr40c2_A VGND VGND VPWR VPWR Xr40c2_Y tuvex__inv_1
Xr41c0 VGND VGND VPWR VPWR Xr41c0_HI Xr41c0_LO tuvex__tie_1
Xr41c1 VGND VPWR tuvex__tap_1
Xr41c2 Xr41c2_A VGND VGND VPWR VPWR Xr41c2_Y tuvex__inv_1
Xr42c0 VGND VGND VPWR VPWR Xr42c0_HI Xr42c0_LO tuvex__tie_1
Xr42c1 VGND VPWR tuvex__tap_1
Xr42c2 Xr42c2_A VGND VGND VPWR VPWR Xr42c2_Y tuvex__inv_1
Xr43c0 VGND VGND VPWR VPWR Xr43c0_HI Xr43c0_LO tuvex__tie_1
Xr43c1 VGND VPWR tuvex__tap_1
Xr43c2 Xr43c2_A VGND VGND VPWR VPWR Xr43c2_Y tuvex__inv_1
Xr44c0 VGND VGND VPWR VPWR Xr44c0_HI Xr44c0_LO tuvex__tie_1
Xr44c1 VGND VPWR tuvex__tap_1
Xr44c2 Xr44c2_A VGND VGND VPWR VPWR Xr44c2_Y tuvex__inv_1
Xr45c0 Xr45c0_CLK Xr45c0_D Xr45c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr45c1 VGND VPWR tuvex__tap_1
Xr45c2 Xr45c2_A VGND VGND VPWR VPWR Xr45c2_Y tuvex__inv_1
Xr46c0 Xr46c0_CLK Xr46c0_D Xr46c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr46c1 VGND VPWR tuvex__tap_1
Xr46c2 Xr46c2_A VGND VGND VPWR VPWR Xr46c2_Y tuvex__inv_1
Xr47c0 Xr47c0_CLK Xr47c0_D Xr47c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr47c1 VGND VPWR tuvex__tap_1
Xr47c2 Xr47c2_A VGND VGND VPWR VPWR Xr47c2_Y tuvex__inv_1
Xr48c0 Xr48c0_CLK Xr48c0_D Xr48c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr48c1 VGND VPWR tuvex__tap_1
Xr48c2 Xr48c2_A VGND VGND VPWR VPWR Xr48c2_Y tuvex__inv_1
Xr49c0 VGND VPWR tuvex__tap_1
Xr49c1 VGND VPWR tuvex__tap_1
Xr49c2 Xr49c2_A VGND VGND VPWR VPWR Xr49c2_Y tuvex__inv_1
Xr50c0 VGND VPWR tuvex__tap_1
Xr50c1 VGND VPWR tuvex__tap_1
Xr50c2 Xr50c2_A VGND VGND VPWR VPWR Xr50c2_Y tuvex__inv_1
Xr51c0 VGND VPWR tuvex__tap_1
Xr51c1 VGND VPWR tuvex__tap_1
Xr51c2 Xr51c2_A VGND VGND VPWR VPWR Xr51c2_Y tuvex__inv_1
Xr52c0 VGND VPWR tuvex__tap_1
Xr52c1 VGND VPWR tuvex__tap_1
Xr52c2 Xr52c2_A VGND VGND VPWR VPWR Xr52c2_Y tuvex__inv_1
Xr53c0 Xr53c0_A VGND VGND VPWR VPWR Xr53c0_Y tuvex__inv_1
Xr53c1 VGND VPWR tuvex__tap_1
Xr53c2 Xr53c2_A VGND VGND VPWR VPWR Xr53c2_Y tuvex__inv_1
Xr54c0 Xr54c0_A VGND VGND VPWR VPWR Xr54c0_Y tuvex__inv_1
Xr54c1 VGND VPWR tuvex__tap_1
Xr54c2 Xr54c2_A VGND VGND VPWR VPWR Xr54c2_Y tuvex__inv_1
Xr55c0 Xr55c0_A VGND VGND VPWR VPWR Xr55c0_Y tuvex__inv_1
Xr55c1 VGND VPWR tuvex__tap_1
Xr55c2 Xr55c2_A VGND VGND VPWR VPWR Xr55c2_Y tuvex__inv_1
Xr56c0 Xr56c0_A VGND VGND VPWR VPWR Xr56c0_Y tuvex__inv_1
Xr56c1 VGND VPWR tuvex__tap_1
Xr56c2 Xr56c2_A VGND VGND VPWR VPWR Xr56c2_Y tuvex__inv_1
Xr57c0 VGND VGND VPWR VPWR Xr57c0_HI Xr57c0_LO tuvex__tie_1
Xr57c1 VGND VPWR tuvex__tap_1
Xr57c2 Xr57c2_A VGND VGND VPWR VPWR Xr57c2_Y tuvex__inv_1
Xr58c0 VGND VGND VPWR VPWR Xr58c0_HI Xr58c0_LO tuvex__tie_1
Xr58c1 VGND VPWR tuvex__tap_1
Xr58c2 Xr58c2_A VGND VGND VPWR VPWR Xr58c2_Y tuvex__inv_1
Xr59c0 VGND VGND VPWR VPWR Xr59c0_HI Xr59c0_LO tuvex__tie_1
Xr59c1 VGND VPWR tuvex__tap_1
Xr59c2 Xr59c2_A VGND VGND VPWR VPWR Xr59c2_Y tuvex__inv_1
Xr60c0 VGND VGND VPWR VPWR Xr60c0_HI Xr60c0_LO tuvex__tie_1
Xr60c1 VGND VPWR tuvex__tap_1
Xr60c2 Xr60c2_A VGND VGND VPWR VPWR Xr60c2_Y tuvex__inv_1
Xr61c0 Xr61c0_CLK Xr61c0_D Xr61c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr61c1 VGND VPWR tuvex__tap_1
Xr61c2 Xr61c2_A VGND VGND VPWR VPWR Xr61c2_Y tuvex__inv_1
Xr62c0 Xr62c0_CLK Xr62c0_D Xr62c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr62c1 VGND VPWR tuvex__tap_1
Xr62c2 Xr62c2_A VGND VGND VPWR VPWR Xr62c2_Y tuvex__inv_1
Xr63c0 Xr63c0_CLK Xr63c0_D Xr63c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr63c1 VGND VPWR tuvex__tap_1
Xr63c2 Xr63c2_A VGND VGND VPWR VPWR Xr63c2_Y tuvex__inv_1
Xr64c0 Xr64c0_CLK Xr64c0_D Xr64c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr64c1 VGND VPWR tuvex__tap_1
Xr64c2 VGND VGND VPWR VPWR Xr64c2_HI Xr64c2_LO tuvex__tie_1
Xr65c0 VGND VPWR tuvex__tap_1
Xr65c1 VGND VPWR tuvex__tap_1
Xr65c2 VGND VGND VPWR VPWR Xr65c2_HI Xr65c2_LO tuvex__tie_1
Xr66c0 VGND VPWR tuvex__tap_1
Xr66c1 VGND VPWR tuvex__tap_1
Xr66c2 VGND VGND VPWR VPWR Xr66c2_HI Xr66c2_LO tuvex__tie_1
Xr67c0 VGND VPWR tuvex__tap_1
Xr67c1 VGND VPWR tuvex__tap_1
Xr67c2 VGND VGND VPWR VPWR Xr67c2_HI Xr67c2_LO tuvex__tie_1
Xr68c0 VGND VPWR tuvex__tap_1
Xr68c1 VGND VPWR tuvex__tap_1
Xr68c2 VGND VGND VPWR VPWR Xr68c2_HI Xr68c2_LO tuvex__tie_1
Xr69c0 Xr69c0_A VGND VGND VPWR VPWR Xr69c0_Y tuvex__inv_1
Xr69c1 VGND VPWR tuvex__tap_1
Xr69c2 VGND VGND VPWR VPWR Xr69c2_HI Xr69c2_LO tuvex__tie_1
Xr70c0 Xr70c0_A VGND VGND VPWR VPWR Xr70c0_Y tuvex__inv_1
Xr70c1 VGND VPWR tuvex__tap_1
Xr70c2 VGND VGND VPWR VPWR Xr70c2_HI Xr70c2_LO tuvex__tie_1
Xr71c0 Xr71c0_A VGND VGND VPWR VPWR Xr71c0_Y tuvex__inv_1
Xr71c1 VGND VPWR tuvex__tap_1
Xr71c2 VGND VGND VPWR VPWR Xr71c2_HI Xr71c2_LO tuvex__tie_1
Xr72c0 Xr72c0_A VGND VGND VPWR VPWR Xr72c0_Y tuvex__inv_1
Xr72c1 VGND VPWR tuvex__tap_1
Xr72c2 VGND VGND VPWR VPWR Xr72c2_HI Xr72c2_LO tuvex__tie_1
Xr73c0 VGND VGND VPWR VPWR Xr73c0_HI Xr73c0_LO tuvex__tie_1
Xr73c1 VGND VPWR tuvex__tap_1
Xr73c2 VGND VGND VPWR VPWR Xr73c2_HI Xr73c2_LO tuvex__tie_1
Xr74c0 VGND VGND VPWR VPWR Xr74c0_HI Xr74c0_LO tuvex__tie_1
Xr74c1 VGND VPWR tuvex__tap_1
Xr74c2 VGND VGND VPWR VPWR Xr74c2_HI Xr74c2_LO tuvex__tie_1
Xr75c0 VGND VGND VPWR VPWR Xr75c0_HI Xr75c0_LO tuvex__tie_1
Xr75c1 VGND VPWR tuvex__tap_1
Xr75c2 VGND VGND VPWR VPWR Xr75c2_HI Xr75c2_LO tuvex__tie_1
Xr76c0 VGND VGND VPWR VPWR Xr76c0_HI Xr76c0_LO tuvex__tie_1
Xr76c1 VGND VPWR tuvex__tap_1
Xr76c2 VGND VGND VPWR VPWR Xr76c2_HI Xr76c2_LO tuvex__tie_1
Xr77c0 Xr77c0_CLK Xr77c0_D Xr77c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr77c1 VGND VPWR tuvex__tap_1
Xr77c2 VGND VGND VPWR VPWR Xr77c2_HI Xr77c2_LO tuvex__tie_1
Xr78c0 Xr78c0_CLK Xr78c0_D Xr78c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr78c1 VGND VPWR tuvex__tap_1
Xr78c2 VGND VGND VPWR VPWR Xr78c2_HI Xr78c2_LO tuvex__tie_1
Xr79c0 Xr79c0_CLK Xr79c0_D Xr79c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr79c1 VGND VPWR tuvex__tap_1
Xr79c2 VGND VGND VPWR VPWR Xr79c2_HI Xr79c2_LO tuvex__tie_1
Xr80c0 Xr80c0_CLK Xr80c0_D Xr80c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr80c1 VGND VPWR tuvex__tap_1
Xr80c2 VGND VGND VPWR VPWR Xr80c2_HI Xr80c2_LO tuvex__tie_1
Xr81c0 VGND VPWR tuvex__tap_1
Xr81c1 VGND VPWR tuvex__tap_1
Xr81c2 VGND VGND VPWR VPWR Xr81c2_HI Xr81c2_LO tuvex__tie_1
Xr82c0 VGND VPWR tuvex__tap_1
Xr82c1 VGND VPWR tuvex__tap_1
Xr82c2 VGND VGND VPWR VPWR Xr82c2_HI Xr82c2_LO tuvex__tie_1
Xr83c0 VGND VPWR tuvex__tap_1
Xr83c1 VGND VPWR tuvex__tap_1
Xr83c2 VGND VGND VPWR VPWR Xr83c2_HI Xr83c2_LO tuvex__tie_1
Xr84c0 VGND VPWR tuvex__tap_1
Xr84c1 VGND VPWR tuvex__tap_1
Xr84c2 VGND VGND VPWR VPWR Xr84c2_HI Xr84c2_LO tuvex__tie_1
Xr85c0 Xr85c0_A VGND VGND VPWR VPWR Xr85c0_Y tuvex__inv_1
Xr85c1 VGND VPWR tuvex__tap_1
Xr85c2 VGND VGND VPWR VPWR Xr85c2_HI Xr85c2_LO tuvex__tie_1
Xr86c0 Xr86c0_A VGND VGND VPWR VPWR Xr86c0_Y tuvex__inv_1
Xr86c1 VGND VPWR tuvex__tap_1
Xr86c2 VGND VGND VPWR VPWR Xr86c2_HI Xr86c2_LO tuvex__tie_1
Xr87c0 Xr87c0_A VGND VGND VPWR VPWR Xr87c0_Y tuvex__inv_1
Xr87c1 VGND VPWR tuvex__tap_1
Xr87c2 VGND VGND VPWR VPWR Xr87c2_HI Xr87c2_LO tuvex__tie_1
Xr88c0 Xr88c0_A VGND VGND VPWR VPWR Xr88c0_Y tuvex__inv_1
Xr88c1 VGND VPWR tuvex__tap_1
Xr88c2 VGND VGND VPWR VPWR Xr88c2_HI Xr88c2_LO tuvex__tie_1
Xr89c0 VGND VGND VPWR VPWR Xr89c0_HI Xr89c0_LO tuvex__tie_1
Xr89c1 VGND VPWR tuvex__tap_1
Xr89c2 VGND VGND VPWR VPWR Xr89c2_HI Xr89c2_LO tuvex__tie_1
Xr90c0 VGND VGND VPWR VPWR Xr90c0_HI Xr90c0_LO tuvex__tie_1
Xr90c1 VGND VPWR tuvex__tap_1
Xr90c2 VGND VGND VPWR VPWR Xr90c2_HI Xr90c2_LO tuvex__tie_1
Xr91c0 VGND VGND VPWR VPWR Xr91c0_HI Xr91c0_LO tuvex__tie_1
Xr91c1 VGND VPWR tuvex__tap_1
Xr91c2 VGND VGND VPWR VPWR Xr91c2_HI Xr91c2_LO tuvex__tie_1
Xr92c0 VGND VGND VPWR VPWR Xr92c0_HI Xr92c0_LO tuvex__tie_1
Xr92c1 VGND VPWR tuvex__tap_1
Xr92c2 VGND VGND VPWR VPWR Xr92c2_HI Xr92c2_LO tuvex__tie_1
Xr93c0 Xr93c0_CLK Xr93c0_D Xr93c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr93c1 VGND VPWR tuvex__tap_1
Xr93c2 VGND VGND VPWR VPWR Xr93c2_HI Xr93c2_LO tuvex__tie_1
Xr94c0 Xr94c0_CLK Xr94c0_D Xr94c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr94c1 VGND VPWR tuvex__tap_1
Xr94c2 VGND VGND VPWR VPWR Xr94c2_HI Xr94c2_LO tuvex__tie_1
Xr95c0 Xr95c0_CLK Xr95c0_D Xr95c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr95c1 VGND VPWR tuvex__tap_1
Xr95c2 VGND VGND VPWR VPWR Xr95c2_HI Xr95c2_LO tuvex__tie_1
Xr96c0 Xr96c0_CLK Xr96c0_D Xr96c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr96c1 VGND VPWR tuvex__tap_1
Xr96c2 Xr96c2_CLK Xr96c2_D Xr96c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr97c0 VGND VPWR tuvex__tap_1
Xr97c1 VGND VPWR tuvex__tap_1
Xr97c2 Xr97c2_CLK Xr97c2_D Xr97c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr98c0 VGND VPWR tuvex__tap_1
Xr98c1 VGND VPWR tuvex__tap_1
Xr98c2 Xr98c2_CLK Xr98c2_D Xr98c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr99c0 VGND VPWR tuvex__tap_1
Xr99c1 VGND VPWR tuvex__tap_1
Xr99c2 Xr99c2_CLK Xr99c2_D Xr99c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr100c0 VGND VPWR tuvex__tap_1
Xr100c1 VGND VPWR tuvex__tap_1
Xr100c2 Xr100c2_CLK Xr100c2_D Xr100c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr101c0 Xr101c0_A VGND VGND VPWR VPWR Xr101c0_Y tuvex__inv_1
Xr101c1 VGND VPWR tuvex__tap_1
Xr101c2 Xr101c2_CLK Xr101c2_D Xr101c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr102c0 Xr102c0_A VGND VGND VPWR VPWR Xr102c0_Y tuvex__inv_1
Xr102c1 VGND VPWR tuvex__tap_1
Xr102c2 Xr102c2_CLK Xr102c2_D Xr102c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr103c0 Xr103c0_A VGND VGND VPWR VPWR Xr103c0_Y tuvex__inv_1
Xr103c1 VGND VPWR tuvex__tap_1
Xr103c2 Xr103c2_CLK Xr103c2_D Xr103c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr104c0 Xr104c0_A VGND VGND VPWR VPWR Xr104c0_Y tuvex__inv_1
Xr104c1 VGND VPWR tuvex__tap_1
Xr104c2 Xr104c2_CLK Xr104c2_D Xr104c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr105c0 VGND VGND VPWR VPWR Xr105c0_HI Xr105c0_LO tuvex__tie_1
Xr105c1 VGND VPWR tuvex__tap_1
Xr105c2 Xr105c2_CLK Xr105c2_D Xr105c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr106c0 VGND VGND VPWR VPWR Xr106c0_HI Xr106c0_LO tuvex__tie_1
Xr106c1 VGND VPWR tuvex__tap_1
Xr106c2 Xr106c2_CLK Xr106c2_D Xr106c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr107c0 VGND VGND VPWR VPWR Xr107c0_HI Xr107c0_LO tuvex__tie_1
Xr107c1 VGND VPWR tuvex__tap_1
Xr107c2 Xr107c2_CLK Xr107c2_D Xr107c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr108c0 VGND VGND VPWR VPWR Xr108c0_HI Xr108c0_LO tuvex__tie_1
Xr108c1 VGND VPWR tuvex__tap_1
Xr108c2 Xr108c2_CLK Xr108c2_D Xr108c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr109c0 Xr109c0_CLK Xr109c0_D Xr109c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr109c1 VGND VPWR tuvex__tap_1
Xr109c2 Xr109c2_CLK Xr109c2_D Xr109c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr110c0 Xr110c0_CLK Xr110c0_D Xr110c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr110c1 VGND VPWR tuvex__tap_1
Xr110c2 Xr110c2_CLK Xr110c2_D Xr110c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr111c0 Xr111c0_CLK Xr111c0_D Xr111c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr111c1 VGND VPWR tuvex__tap_1
Xr111c2 Xr111c2_CLK Xr111c2_D Xr111c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr112c0 Xr112c0_CLK Xr112c0_D Xr112c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr112c1 VGND VPWR tuvex__tap_1
Xr112c2 Xr112c2_CLK Xr112c2_D Xr112c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr113c0 VGND VPWR tuvex__tap_1
Xr113c1 VGND VPWR tuvex__tap_1
Xr113c2 Xr113c2_CLK Xr113c2_D Xr113c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr114c0 VGND VPWR tuvex__tap_1
Xr114c1 VGND VPWR tuvex__tap_1
Xr114c2 Xr114c2_CLK Xr114c2_D Xr114c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr115c0 VGND VPWR tuvex__tap_1
Xr115c1 VGND VPWR tuvex__tap_1
Xr115c2 Xr115c2_CLK Xr115c2_D Xr115c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr116c0 VGND VPWR tuvex__tap_1
Xr116c1 VGND VPWR tuvex__tap_1
Xr116c2 Xr116c2_CLK Xr116c2_D Xr116c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr117c0 Xr117c0_A VGND VGND VPWR VPWR Xr117c0_Y tuvex__inv_1
Xr117c1 VGND VPWR tuvex__tap_1
Xr117c2 Xr117c2_CLK Xr117c2_D Xr117c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr118c0 Xr118c0_A VGND VGND VPWR VPWR Xr118c0_Y tuvex__inv_1
Xr118c1 VGND VPWR tuvex__tap_1
Xr118c2 Xr118c2_CLK Xr118c2_D Xr118c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr119c0 Xr119c0_A VGND VGND VPWR VPWR Xr119c0_Y tuvex__inv_1
Xr119c1 VGND VPWR tuvex__tap_1
Xr119c2 Xr119c2_CLK Xr119c2_D Xr119c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr120c0 Xr120c0_A VGND VGND VPWR VPWR Xr120c0_Y tuvex__inv_1
Xr120c1 VGND VPWR tuvex__tap_1
Xr120c2 Xr120c2_CLK Xr120c2_D Xr120c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr121c0 VGND VGND VPWR VPWR Xr121c0_HI Xr121c0_LO tuvex__tie_1
Xr121c1 VGND VPWR tuvex__tap_1
Xr121c2 Xr121c2_CLK Xr121c2_D Xr121c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr122c0 VGND VGND VPWR VPWR Xr122c0_HI Xr122c0_LO tuvex__tie_1
Xr122c1 VGND VPWR tuvex__tap_1
Xr122c2 Xr122c2_CLK Xr122c2_D Xr122c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr123c0 VGND VGND VPWR VPWR Xr123c0_HI Xr123c0_LO tuvex__tie_1
Xr123c1 VGND VPWR tuvex__tap_1
Xr123c2 Xr123c2_CLK Xr123c2_D Xr123c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr124c0 VGND VGND VPWR VPWR Xr124c0_HI Xr124c0_LO tuvex__tie_1
Xr124c1 VGND VPWR tuvex__tap_1
Xr124c2 Xr124c2_CLK Xr124c2_D Xr124c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr125c0 Xr125c0_CLK Xr125c0_D Xr125c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr125c1 VGND VPWR tuvex__tap_1
Xr125c2 Xr125c2_CLK Xr125c2_D Xr125c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr126c0 Xr126c0_CLK Xr126c0_D Xr126c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr126c1 VGND VPWR tuvex__tap_1
Xr126c2 Xr126c2_CLK Xr126c2_D Xr126c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr127c0 Xr127c0_CLK Xr127c0_D Xr127c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr127c1 VGND VPWR tuvex__tap_1
Xr127c2 Xr127c2_CLK Xr127c2_D Xr127c2_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr128c0 Xr128c0_CLK Xr128c0_D Xr128c0_Q VGND VGND VPWR VPWR tuvex__dff_tg_1
Xr128c1 VGND VPWR tuvex__tap_1
Xr128c2 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_isolated
