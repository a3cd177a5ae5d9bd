# --------------------------------------------------------------------------
# pattern.py
# Common-centroid placement patterns for matched devices
# --------------------------------------------------------------------------

from fractions import Fraction


class PatternError(ValueError):
    pass


def _checked(counts, dummies, where, odd_note=""):
    """Unit counts and the one group of odd count, if any, or a PatternError."""
    counts = dict(counts)
    for name, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PatternError(f"unit count of {name} must be a whole number of at least 1, not {count!r}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise PatternError(f"dummies must be a whole number of at least 0, not {dummies!r}")

    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PatternError(f"units {', '.join(f'{n}={counts[n]}' for n in odd)} cannot share one centroid in a "
                           f"{where}: at most one group may have an odd count{odd_note}")
    return counts, odd


def _interleaved(shares):
    """Group names by largest deficit, each as often as its share."""
    total = sum(shares.values())
    placed = {name: 0 for name in shares}
    order = []
    for index in range(total):
        def deficit(name):
            return Fraction(shares[name] * (index + 1), total) - placed[name]
        wanted = [name for name in shares if placed[name] < shares[name]]
        chosen = max(wanted, key=lambda name: (deficit(name), -list(shares).index(name)))
        placed[chosen] += 1
        order.append(chosen)
    return order


def row_pattern(counts, dummies=1, dummy="X"):
    """One row of unit letters whose groups all share the row's centre."""
    counts, odd = _checked(counts, dummies, "row")

    # half row by largest deficit, then mirrored about the centre
    half = _interleaved({name: count // 2 for name, count in counts.items()})
    units = half + odd[:1] + half[::-1]
    return [dummy] * dummies + units + [dummy] * dummies


def centroid(row, name, pitch=1.0):
    """Mean position of the units of one group, in units of pitch."""
    places = [index * pitch for index, unit in enumerate(row) if unit == name]
    if not places:
        raise PatternError(f"group {name} has no unit in the row")
    return sum(places) / len(places)


# --------------------------------------------------------------------------
# Two-dimensional common centroid
# --------------------------------------------------------------------------

def grid_size(units, centre):
    """Rows and columns of the near-square grid that holds the units.

    The grid has the shortest longer side, then the fewest places, and is
    no taller than it is wide. A grid that must give one group the centre
    place has an odd count of rows and of columns.
    """
    best = None
    for rows in range(1, units + 1):
        columns = -(-units // rows)
        if centre:
            if rows % 2 == 0:
                continue
            columns += 1 - columns % 2
        key = (max(rows, columns), rows * columns, rows > columns)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def grid_pattern(counts, dummies=1, dummy="X"):
    """Rows of unit names, bottom row first, point-symmetric about the grid centre."""
    if not dict(counts):
        raise PatternError("there must be at least one group")
    counts, odd = _checked(counts, dummies, "grid", ", which takes the centre unit")

    rows, columns = grid_size(sum(counts.values()), bool(odd))
    grid = [[dummy] * columns for _ in range(rows)]
    if odd:
        grid[rows // 2][columns // 2] = odd[0]

    # Places of one half of the grid, nearest the centre first. Each is
    # paired with its mirror through the centre, so every group that takes
    # whole pairs has its centroid there.
    def distance(place):
        row, column = place
        return ((2 * row - rows + 1) ** 2 + (2 * column - columns + 1) ** 2, row, column)

    half = sorted(((row, column) for row in range(rows) for column in range(columns)
                   if (row, column) < (rows - 1 - row, columns - 1 - column)), key=distance)

    # pairs by largest deficit, as in row_pattern
    pairs = _interleaved({name: count // 2 for name, count in counts.items()})
    for (row, column), chosen in zip(half, pairs):
        grid[row][column] = chosen
        grid[rows - 1 - row][columns - 1 - column] = chosen

    # outer dummy rings
    width = columns + 2 * dummies
    ring = [[dummy] * width for _ in range(dummies)]
    return ring + [[dummy] * dummies + row + [dummy] * dummies for row in grid] + [list(row) for row in ring]


def grid_centroid(grid, name, pitch_x=1.0, pitch_y=1.0):
    """Mean (x, y) of the units of one group, in units of the pitches."""
    places = [(column * pitch_x, row * pitch_y) for row, units in enumerate(grid)
              for column, unit in enumerate(units) if unit == name]
    if not places:
        raise PatternError(f"group {name} has no unit in the grid")
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
