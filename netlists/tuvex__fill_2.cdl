* ==============================================================================
* tuvex__fill_2.cdl  fill, 2 sites
* ==============================================================================

* The frame alone: rails, N-well (VPB) and substrate (VNB), with no device.
.SUBCKT tuvex__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS tuvex__fill_2
