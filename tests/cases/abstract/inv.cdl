* ==============================================================================
* inv.cdl  netlists for the abstract writer tests
* ==============================================================================

.SUBCKT tvx_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ENDS tvx_inv_1

* PININFO garbled at Y
.SUBCKT tvx_inv_garbled A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y=O
.ENDS tvx_inv_garbled

* PININFO without Y
.SUBCKT tvx_inv_short A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
.ENDS tvx_inv_short
