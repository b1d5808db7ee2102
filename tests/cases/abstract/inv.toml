# ==============================================================================
# inv.toml  inverter-like cell for the abstract writer tests
# ==============================================================================

# Coordinates in um, layers as [layer, datatype]. Shapes of one layer may
# touch or overlap, because the writer merges them.

cell = "tvx_inv_1"

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

shapes = [
    # boundary
    { layer = [236,  0], box = [ 0.000,  0.000, 1.440, 4.070] },

    # wells
    { layer = [ 64, 20], box = [-0.330,  1.990, 1.770, 4.400] },
    { layer = [122, 16], box = [ 0.145, -0.085, 0.315, 0.085] },

    # devices, ignored
    { layer = [ 65, 20], box = [ 0.300,  0.400, 1.100, 1.100] },
    { layer = [ 66, 20], box = [ 0.600,  0.250, 0.800, 3.800] },

    # li1 rails
    { layer = [ 67, 20], box = [ 0.000, -0.085, 1.440, 0.085] },
    { layer = [ 67, 20], box = [ 0.000,  3.985, 1.440, 4.155] },

    # li1 straps to the rails
    { layer = [ 67, 20], box = [ 0.170,  0.085, 0.450, 0.900] },
    { layer = [ 67, 20], box = [ 0.170,  2.600, 0.450, 3.985] },

    # li1 input
    { layer = [ 67, 20], box = [ 0.170,  1.500, 0.500, 2.000] },

    # li1 output, two boxes that overlap
    { layer = [ 67, 20], box = [ 0.950,  0.400, 1.270, 3.600] },
    { layer = [ 67, 20], box = [ 0.700,  1.700, 1.270, 2.100] },

    # met1 rails
    { layer = [ 68, 20], box = [ 0.000, -0.240, 1.440, 0.240] },
    { layer = [ 68, 20], box = [ 0.000,  3.830, 1.440, 4.310] },

    # met1 jumper, no pin
    { layer = [ 68, 20], box = [ 0.200,  1.200, 1.240, 1.400] },
]

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

labels = [
    { layer = [ 67,  5], text = "A",    at = [0.335, 1.750] },
    { layer = [ 67,  5], text = "Y",    at = [1.110, 0.600] },
    { layer = [ 67,  5], text = "Y",    at = [0.700, 1.900] },   # on the edge
    { layer = [ 68,  5], text = "VGND", at = [0.720, 0.000] },
    { layer = [ 68,  5], text = "VPWR", at = [0.720, 4.070] },
    { layer = [ 64,  5], text = "VPB",  at = [0.720, 4.070] },
    { layer = [ 64, 59], text = "VNB",  at = [0.230, 0.000] },
]
