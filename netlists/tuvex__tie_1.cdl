* ==============================================================================
* tuvex__tie_1.cdl  tie-high and tie-low through device gates
* ==============================================================================

.SUBCKT tuvex__tie_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
MN0 LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP0 HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ENDS tuvex__tie_1
