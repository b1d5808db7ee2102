# ==============================================================================
# layers.py  SKY130 GDS layer numbers used by the library
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing layers, (layer, datatype) as in the kit's layer map
# ------------------------------------------------------------------------------

NWELL     = (64, 20)
DIFF      = (65, 20)
TAP       = (65, 44)
POLY      = (66, 20)
LICON     = (66, 44)
LI1       = (67, 20)
MCON      = (67, 44)
MET1      = (68, 20)
VIA       = (68, 44)
MET2      = (69, 20)
NSDM      = (93, 44)
PSDM      = (94, 20)
NPC       = (95, 20)
HVI       = (75, 20)
HVNTM     = (125, 20)
AREAID_SC = (81, 4)
BOUNDARY  = (236, 0)

# ------------------------------------------------------------------------------
# Labels and pins
# ------------------------------------------------------------------------------

NWELL_LABEL = (64, 5)
NWELL_PIN   = (64, 16)
PWELL_LABEL = (64, 59)
PWELL_PIN   = (122, 16)
LI1_LABEL   = (67, 5)
LI1_PIN     = (67, 16)
MET1_LABEL  = (68, 5)
MET1_PIN    = (68, 16)

# label layer -> (shape layer under the label, LEF layer name); SKY130 draws
# no P-well, so VNB takes the pin shape on 122/16
LABELS = {
    LI1_LABEL:   (LI1, "li1"),
    MET1_LABEL:  (MET1, "met1"),
    NWELL_LABEL: (NWELL, "nwell"),
    PWELL_LABEL: (PWELL_PIN, "pwell"),
}
