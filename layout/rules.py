import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {'Metal1': ((8, 0), 0.3, 0.22), 'Metal2': ((10, 0), 0.39, 0.24), 'Metal3': ((30, 0), 0.39, 0.24),
          'Metal4': ((50, 0), 0.39, 0.24), 'Metal5': ((67, 0), 0.39, 0.24)}
TIE_REACH = 20.0
RUN = 1.0


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def far_from_ties(cell):
    """N+ area outside a well that lies more than 20 um from every substrate tie (LU.b)."""
    dbu = cell.layout().dbu
    activ, select, well = region(cell, ACTIV), region(cell, PSD), region(cell, NWELL)
    nplus = activ - select - well
    ties = (activ & select) - well
    if ties.is_empty():
        return nplus
    return nplus - ties.sized(round(TIE_REACH / dbu))


def wide_spacing(cell, layer, width, space):
    """Spaces under the wide-line rule beside metal wider than width, over a run above 1 um."""
    dbu = cell.layout().dbu
    metal = region(cell, layer)
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, round(RUN / dbu) + 1)
    return pairs.edges().interacting(wide.edges())


def check(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    found = []
    far = far_from_ties(cell)
    if not far.is_empty():
        found.append('LU.b: %d N+ areas beyond 20 um of a tie, first at %s' % (far.count(), far.bbox().to_dtype(layout.dbu)))
    for name, (layer, width, space) in METALS.items():
        close = wide_spacing(cell, layer, width, space)
        if not close.is_empty():
            found.append('%s wide spacing: %d edges, first at %s' % (name, close.count(), close.bbox().to_dtype(layout.dbu)))
    return found


if __name__ == '__main__':
    failed = False
    for path in sys.argv[1:]:
        errors = check(path)
        print('%s: %s' % (path, '; '.join(errors) if errors else 'LU.b and wide spacing clean'))
        failed = failed or bool(errors)
    sys.exit(1 if failed else 0)
