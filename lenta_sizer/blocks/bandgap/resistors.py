"""The row of the PTAT resistors: the segments of R2 and R5 in one row, drawn about one centre.

R2 and R5 share the segment length and width, and the row holds them mirrored about its middle, so that both have
their centroid there and a gradient along the row moves them alike. The row refuses a split that it can't draw in
that way, and the splits that the sizing enumerates are those that it draws (DR-25)."""

from ... import sizes as sizing


class RowError(ValueError):
    pass


def ptat_row(r2_segments, r5_segments):
    """The row of R2 and R5 from one end to the other, as 'R2' and 'R5' slots, mirrored about its middle.

    A mirrored row pairs every slot with the one across the middle, so only the middle slot of an odd row stands
    alone: R2 and R5 can't both be odd. R5 has from none to as many segments as R2."""
    for name, count, least in (("R2", r2_segments, 1), ("R5", r5_segments, 0)):
        if isinstance(count, bool) or not isinstance(count, int) or count < least:
            raise RowError(f"the PTAT row can't hold {count!r} segments of {name}: a count of at least {least} is needed")
    if r5_segments > r2_segments:
        raise RowError(f"R5 of {r5_segments} segments against R2 of {r2_segments}: R5 has at most as many segments as R2")
    if r2_segments % 2 and r5_segments % 2:
        raise RowError(f"R2 of {r2_segments} and R5 of {r5_segments} segments are both odd, so no row of "
                       f"{r2_segments + r5_segments} slots draws them about one centre (DR-25)")
    half_r2, half_r5 = r2_segments // 2, r5_segments // 2
    half = []
    # R5's pairs spread evenly among R2's, from the ends inward
    for index in range(half_r2 + half_r5):
        placed = sum(1 for one in half if one == "R5")
        wanted = round((index + 1) * half_r5 / (half_r2 + half_r5)) if half_r2 + half_r5 else 0
        half.append("R5" if placed < wanted else "R2")
    middle = ["R2"] if r2_segments % 2 else (["R5"] if r5_segments % 2 else [])
    return half + middle + half[::-1]


def centroid(row, name):
    """The mean slot of a resistor's segments, slots numbered from 0."""
    slots = [index for index, one in enumerate(row) if one == name]
    return sum(slots) / len(slots)


def splits(total):
    """(R2, R5) segment counts of every split of total segments that the row draws, R5 from none upward."""
    found = []
    for r5 in range(total + 1):
        try:
            ptat_row(total - r5, r5)
        except RowError:
            continue
        found.append((total - r5, r5))
    return found


def split(found_sizes, where="sizes"):
    """The (R2, R5) segment counts of the sizes, which the row must draw."""
    r2 = sizing.count(found_sizes, "resistor.r2_segments", where)
    r5 = sizing.count(found_sizes, "resistor.r5_segments", where, least=0)
    try:
        ptat_row(r2, r5)
    except RowError as error:
        raise RowError(f"{where}: {error}") from None
    return r2, r5
