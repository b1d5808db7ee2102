* ==============================================================================
* tuvex__tap_1.cdl  N-well and substrate tie
* ==============================================================================

* The N-well is tied to VPWR and the substrate to VGND inside the cell, so
* neither appears as a pin.
.SUBCKT tuvex__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS tuvex__tap_1
