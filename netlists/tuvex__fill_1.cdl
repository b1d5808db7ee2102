* ==============================================================================
* tuvex__fill_1.cdl  fill, 1 site
* ==============================================================================

* The frame alone: rails, N-well (VPB) and substrate (VNB), with no device.
.SUBCKT tuvex__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS tuvex__fill_1
