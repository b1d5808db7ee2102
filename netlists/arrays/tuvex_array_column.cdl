* ==============================================================================
* tuvex_array_column.cdl  instance list of an implant continuity array
* ==============================================================================

* Written by python -m tuvex.arrays from tests/cases/arrays/column.toml; do not edit.
* The rails of all rows are VGND and VPWR; the wells are tied to them by
* the tap cells. Cell pins other than rails and wells stay unconnected.

.INCLUDE ../tuvex__tap_1.cdl

.SUBCKT tuvex_array_column VGND VPWR
Xr0c0 VGND VPWR tuvex__tap_1
Xr1c0 VGND VPWR tuvex__tap_1
Xr2c0 VGND VPWR tuvex__tap_1
.ENDS tuvex_array_column
