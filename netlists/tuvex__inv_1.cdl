* ==============================================================================
* tuvex__inv_1.cdl  inverter, drive 1
* ==============================================================================

.SUBCKT tuvex__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
.ENDS tuvex__inv_1
