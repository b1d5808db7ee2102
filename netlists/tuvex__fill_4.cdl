* ==============================================================================
* tuvex__fill_4.cdl  fill, 4 sites
* ==============================================================================

* The frame alone: rails, N-well (VPB) and substrate (VNB), with no device.
.SUBCKT tuvex__fill_4 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS tuvex__fill_4
