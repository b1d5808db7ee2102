* ==============================================================================
* tuvex_array_tapstub_minus_3.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.proof.arrays from tests/cases/arrays/tapstub_minus_3.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__fill_1.cdl
.INCLUDE ../tuvex__fill_2.cdl
.INCLUDE ../tuvex__fill_4.cdl
.INCLUDE ../tuvex__inv_1.cdl
.INCLUDE ../tuvex__tap_1.cdl
.INCLUDE ../tuvex__tie_1.cdl

.SUBCKT tuvex_array_tapstub_minus_3 VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr0c1 VGND VGND VPWR VPWR tuvex__fill_4
Xr0c2 VGND VGND VPWR VPWR tuvex__fill_2
Xr0c3 VGND VPWR tuvex__tap_1
Xr0c4 Xr0c4_A VGND VGND VPWR VPWR Xr0c4_Y tuvex__inv_1
Xr0c5 VGND VGND VPWR VPWR Xr0c5_HI Xr0c5_LO tuvex__tie_1
Xr0c6 VGND VPWR tuvex__tap_1
Xr0c7 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr1c1 VGND VGND VPWR VPWR tuvex__fill_2
Xr1c2 VGND VGND VPWR VPWR tuvex__fill_1
Xr1c3 VGND VPWR tuvex__tap_1
Xr1c4 Xr1c4_A VGND VGND VPWR VPWR Xr1c4_Y tuvex__inv_1
Xr1c5 VGND VGND VPWR VPWR Xr1c5_HI Xr1c5_LO tuvex__tie_1
Xr1c6 VGND VPWR tuvex__tap_1
Xr1c7 VGND VGND VPWR VPWR tuvex__fill_2
Xr1c8 VGND VGND VPWR VPWR tuvex__fill_1
Xr1c9 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
Xr2c1 VGND VPWR tuvex__tap_1
Xr2c2 Xr2c2_A VGND VGND VPWR VPWR Xr2c2_Y tuvex__inv_1
Xr2c3 VGND VGND VPWR VPWR Xr2c3_HI Xr2c3_LO tuvex__tie_1
Xr2c4 VGND VPWR tuvex__tap_1
Xr2c5 VGND VGND VPWR VPWR tuvex__fill_4
Xr2c6 VGND VGND VPWR VPWR tuvex__fill_2
Xr2c7 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_tapstub_minus_3
