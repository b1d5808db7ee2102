* ==============================================================================
* tuvex_array_pair.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/pair.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl

.SUBCKT tuvex_array_pair VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 Xr0c1_A VGND VGND VPWR VPWR Xr0c1_Y tuvex__inv_1
Xr1c0 Xr1c0_A VGND VGND VPWR VPWR Xr1c0_Y tuvex__inv_1
Xr1c1 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 Xr2c1_A VGND VGND VPWR VPWR Xr2c1_Y tuvex__inv_1
.ENDS tuvex_array_pair
