* ==============================================================================
* tuvex_array_tapstub_minus_3.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/tapstub_minus_3.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_tapstub_minus_3 VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 Xr0c1_A VGND VGND VPWR VPWR Xr0c1_Y tuvex__inv_1
Xr0c2 VGND VGND VPWR VPWR Xr0c2_HI Xr0c2_LO tuvex__tie_1
Xr0c3 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr1c1 Xr1c1_A VGND VGND VPWR VPWR Xr1c1_Y tuvex__inv_1
Xr1c2 VGND VGND VPWR VPWR Xr1c2_HI Xr1c2_LO tuvex__tie_1
Xr1c3 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 Xr2c1_A VGND VGND VPWR VPWR Xr2c1_Y tuvex__inv_1
Xr2c2 VGND VGND VPWR VPWR Xr2c2_HI Xr2c2_LO tuvex__tie_1
Xr2c3 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_tapstub_minus_3
