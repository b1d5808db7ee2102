* ==============================================================================
* tuvex__clkbuf_1.cdl  clock buffer, drive 1, equal rise and fall delay
* ==============================================================================

* X = A through two inverters; N1 is the first stage's output.
.SUBCKT tuvex__clkbuf_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN0 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
MP0 N1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
MN1 X N1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.52 l=0.5
MP1 X N1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
.ENDS tuvex__clkbuf_1
