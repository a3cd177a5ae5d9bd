# --------------------------------------------------------------------------
# pattern.py
# Common-centroid placement patterns for matched devices
# --------------------------------------------------------------------------

from fractions import Fraction


class PatternError(ValueError):
    pass


def row_pattern(counts, dummies=1, dummy="X"):
    """One row of unit letters whose groups all share the row's centre."""
    counts = dict(counts)
    for name, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PatternError(f"unit count of {name} must be a whole number of at least 1, not {count!r}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise PatternError(f"dummies must be a whole number of at least 0, not {dummies!r}")

    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PatternError(f"units {', '.join(f'{n}={counts[n]}' for n in odd)} cannot share one centroid in a row: "
                           "at most one group may have an odd count")

    # half row by largest deficit, then mirrored about the centre
    half_total = sum(count // 2 for count in counts.values())
    placed = {name: 0 for name in counts}
    half = []
    for index in range(half_total):
        def deficit(name):
            return Fraction(counts[name] // 2 * (index + 1), half_total) - placed[name]
        wanted = [name for name in counts if placed[name] < counts[name] // 2]
        chosen = max(wanted, key=lambda name: (deficit(name), -list(counts).index(name)))
        placed[chosen] += 1
        half.append(chosen)

    middle = odd[:1]
    units = half + middle + half[::-1]
    return [dummy] * dummies + units + [dummy] * dummies


def centroid(row, name, pitch=1.0):
    """Mean position of the units of one group, in units of pitch."""
    places = [index * pitch for index, unit in enumerate(row) if unit == name]
    if not places:
        raise PatternError(f"group {name} has no unit in the row")
    return sum(places) / len(places)
