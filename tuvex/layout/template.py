# ==============================================================================
# template.py  cell frame on the row template
# ==============================================================================

import klayout.db as db

from tuvex import layers


class Drawing:
    """One cell being drawn, in nm, with its frame already in place."""

    def __init__(self, layout, name, sites, rules, *, tap=False):
        self.layout = layout
        self.rules = rules
        self.t = rules.template
        self.name = name
        self.sites = sites
        self.width = sites * self.t.site_width
        self.cell = layout.create_cell(name)
        self.tap = tap
        self._frame()

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------

    def _layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty box on {pair} at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self._layer(pair)).insert(db.Box(x1, y1, x2, y2))

    def region(self, pair, region):
        self.cell.shapes(self._layer(pair)).insert(region.merged())

    def text(self, pair, string, x, y):
        self.cell.shapes(self._layer(pair)).insert(db.Text(string, db.Trans(x, y)))

    def pin(self, name, boxes, label_at):
        """A signal pin on li1: drawing, pin shapes and label."""
        for box in boxes:
            self.box(layers.LI1, *box)
            self.box(layers.LI1_PIN, *box)
        self.text(layers.LI1_LABEL, name, *label_at)

    def track_span(self, first, last):
        """y range of li1 that holds an mcon on met1 tracks first to last."""
        half = self.rules.nm("ct.1") // 2
        return self.t.tracks[first] - half, self.t.tracks[last] + half

    def site_centres(self):
        return [self.t.site_width // 2 + k * self.t.site_width for k in range(self.sites)]

    # --------------------------------------------------------------------------
    # Frame
    # --------------------------------------------------------------------------

    def _frame(self):
        t, w = self.t, self.width
        top = t.height

        self.box(layers.BOUNDARY, 0, 0, w, top)
        self.box(layers.AREAID_SC, 0, 0, w, top)

        # rails
        for y in (0, top):
            self.box(layers.MET1, 0, y - t.met1_rail_half, w, y + t.met1_rail_half)
            self.box(layers.LI1, 0, y - t.li_rail_half, w, y + t.li_rail_half)
            half = self.rules.nm("ct.1") // 2
            for x in self.site_centres():
                self.box(layers.MCON, x - half, y - half, x + half, y + half)

        # well and thick-oxide marker
        self.box(layers.NWELL, -t.nwell_side, t.well_edge, w + t.nwell_side, t.nwell_top)
        self.box(layers.HVI, -t.hvi_side, t.hvi_bottom, w + t.hvi_side, t.hvi_top)
        self.box(layers.HVNTM, 0, t.hvntm_bottom, w, t.hvntm_top)

        # implant bands, with the tap cell's islands cut out
        nsdm = db.Region(db.Box(0, -t.implant_past_rail, w, t.well_edge))
        psdm = db.Region(db.Box(0, t.well_edge, w, top + t.implant_past_rail))
        if self.tap:
            p_island = db.Region(db.Box(t.island_side, t.island_bottom,
                                        w - t.island_side, t.island_top))
            n_island = db.Region(db.Box(t.island_side, t.mirror(t.island_top),
                                        w - t.island_side, t.mirror(t.island_bottom)))
            nsdm = (nsdm - p_island) + n_island
            psdm = (psdm - n_island) + p_island
        self.region(layers.NSDM, nsdm)
        self.region(layers.PSDM, psdm)

        # supply labels
        half = self.rules.nm("ct.1") // 2
        x = self.site_centres()[0]
        for name, y in (("VGND", 0), ("VPWR", top)):
            self.box(layers.MET1_PIN, 0, y - t.met1_rail_half, w, y + t.met1_rail_half)
            self.text(layers.MET1_LABEL, name, x, y)
        if not self.tap:
            self.box(layers.NWELL_PIN, x - half, top - half, x + half, top + half)
            self.text(layers.NWELL_LABEL, "VPB", x, top)
            self.box(layers.PWELL_PIN, x - half, -half, x + half, half)
            self.text(layers.PWELL_LABEL, "VNB", x, 0)
