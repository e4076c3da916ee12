# Substrate-tie distance of a drawn cell, part by part (rule LU.b)
#
# Rule LU.b: every part of N+ active in the substrate lies within 20 um of a substrate tie.
# The kit's DRC deck sizes the ties and keeps only N+ regions that touch none of them, so an
# active region that is partly in reach passes it. Here each tie is grown by a polygon
# inscribed in a circle of the rule's radius, which reaches no farther than the rule, and the
# grown ties are taken away from the N+ active; whatever is left lies out of reach.
#
#   N+ active        = Activ - pSD - NWell
#   substrate tie    = Activ & pSD - NWell
#   out of reach (r) = N+ active - (ties (+) disc of radius r)
#   farthest         = the least r at which nothing is out of reach

import pya

LU_B = 20.0                 # um, the rule's largest distance
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
DISC_POINTS = 64            # an inscribed 64-gon falls 0.12 % short of the circle
RESOLUTION = 0.05           # um, to which the farthest distance is found


def regions(layout, cell):
    """N+ active and substrate ties of a cell, flattened through its whole hierarchy."""
    def region(layer):
        return pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    return activ - psd - nwell, (activ & psd) - nwell


def out_of_reach(nact, ties, radius, dbu):
    """The parts of N+ active farther than radius (um) from every tie."""
    r = round(radius / dbu)
    disc = pya.Polygon.ellipse(pya.Box(-r, -r, r, r), DISC_POINTS)
    return nact - ties.minkowski_sum(disc)


def check(layout, cell, limit=LU_B):
    """Out-of-reach area (um2), its pieces (centres in um) and the farthest distance (um).

    The farthest distance is None when some N+ active lies beyond twice the limit."""
    dbu = layout.dbu
    nact, ties = regions(layout, cell)
    if nact.is_empty():
        raise ValueError(f"{cell.name} holds no N+ active outside NWell; nothing to judge")
    if ties.is_empty():
        raise ValueError(f"{cell.name} holds no substrate tie")
    left = out_of_reach(nact, ties, limit, dbu)
    pieces = [((p.bbox().center().x * dbu), (p.bbox().center().y * dbu)) for p in left.each()]
    area = left.area() * dbu * dbu

    low, high = 0.0, 2 * limit
    if not out_of_reach(nact, ties, high, dbu).is_empty():
        return area, pieces, None
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if out_of_reach(nact, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return area, pieces, high
