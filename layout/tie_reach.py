"""How far each part of an active lies from its tie, in a GDS: the latch-up rules of the kit.

    LU.a  P+ active in an n-well, to an n-type tie in the same well        at most 20 um
    LU.b  N+ active outside the n-wells, to a p-type substrate tie          at most 20 um

The kit's KLayout deck, which signoff's drc runs, grows the ties in 0.5 um steps and flags an active
only where none of it comes near a tie; an active whose near end is close and whose far part is not
passes there. This measures every part: it grows the ties by a disc of radius r (a 256-gon inside the
circle, so a part counts as reached only when it truly is) and finds by bisection the least r that
covers all the actives, to 5 nm.

    python3 layout/tie_reach.py GDS [LIMIT_UM]

prints each rule's worst reach and the place of the farthest part. Exit 1 when either is over the
limit (20 um) or an active has no tie at all, 2 when the GDS can't be read or lacks either kind of
active.
"""
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
SIDES = 256
STEP = 5  # dbu: the bisection's resolution


class Unreadable(Exception):
    pass


def disc(radius):
    """A SIDES-gon inside the circle of this radius (dbu), centred on the origin."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def unreached(groups, radius):
    """The parts of the actives that no tie of their own group reaches within radius (dbu)."""
    left = db.Region()
    for parts, ties, room in groups:
        reached = ties.minkowski_sum(disc(radius)) if radius > 0 else ties.dup()
        if room is not None:
            reached &= room
        left += parts - reached
    return left.merged()


def worst_reach(groups, span):
    """(least radius in dbu that reaches every part, or None if a part has no tie; a far part's box)."""
    for parts, ties, _ in groups:
        if not parts.is_empty() and ties.is_empty():
            return None, parts.bbox()
    if unreached(groups, 0).is_empty():
        return 0, None
    low, high = 0, span
    beyond = unreached(groups, high)
    if not beyond.is_empty():
        return None, beyond.bbox()
    while high - low > STEP:
        middle = (low + high) // 2
        if unreached(groups, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, unreached(groups, low).bbox()


def layers(path):
    """Activ, pSD and NWell of the GDS's top cell, merged."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: can't be read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, region(ACTIV), region(PSD), region(NWELL)


def measure(path):
    """{rule: (worst reach in um or None, far place (x, y) in um or None)} for LU.a and LU.b."""
    dbu, activ, psd, nwell = layers(path)
    n_type, p_type = activ - psd, activ & psd
    n_parts = n_type - nwell
    substrate_ties = p_type - nwell
    p_parts = p_type & nwell
    if n_parts.is_empty():
        raise Unreadable(f"{path}: no N+ active outside an n-well (layers {ACTIV}, {PSD}, {NWELL})")
    if p_parts.is_empty():
        raise Unreadable(f"{path}: no P+ active in an n-well (layers {ACTIV}, {PSD}, {NWELL})")
    # each well is its own group: a tie in one well does not tie another
    well_groups = []
    for well in nwell.each():
        room = db.Region(well)
        well_groups.append((p_parts & room, n_type & room, room))
    box = activ.bbox()
    span = int(math.hypot(box.width(), box.height())) + 1
    results = {}
    for rule, groups in (("LU.a", well_groups), ("LU.b", [(n_parts, substrate_ties, None)])):
        reach, far = worst_reach(groups, span)
        place = None if far is None else (far.center().x * dbu, far.center().y * dbu)
        results[rule] = (None if reach is None else reach * dbu, place)
    return results


WHAT = {"LU.a": "P+ active in an n-well to its well's tie",
        "LU.b": "N+ active outside the n-wells to a substrate tie"}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[0])
        print("usage: tie_reach.py GDS [LIMIT_UM]")
        return 2
    try:
        limit = float(argv[2]) if len(argv) == 3 else 20.0
        results = measure(argv[1])
    except (Unreadable, ValueError) as error:
        print(f"tie_reach: {error}")
        return 2
    over = 0
    for rule, (reach, place) in results.items():
        where = "" if place is None else f", farthest part near ({place[0]:.2f}, {place[1]:.2f}) um"
        if reach is None:
            print(f"{rule}  {WHAT[rule]}: a part with no tie at all{where}: FAIL")
            over += 1
            continue
        verdict = "ok" if reach <= limit else "FAIL"
        over += verdict == "FAIL"
        print(f"{rule}  {WHAT[rule]}: {reach:.2f} um at worst (limit {limit:g} um){where}: {verdict}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
