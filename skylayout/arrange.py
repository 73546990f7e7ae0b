"""Row patterns of two sides that share a centroid, or come as close as whole rows allow."""

from itertools import combinations

from skylayout.params import CENTROIDS

SEARCH_LIMIT = 16


class LayoutError(ValueError):
    pass


class NoCentroid(LayoutError):
    """No whole rows give both sides one centroid; best holds the closest rows."""

    def __init__(self, message, best):
        super().__init__(message)
        self.best = best


def spread(first, second):
    """first A and second B letters interleaved as evenly as their counts allow, A first on a tie."""
    slots = [((index + 0.5) / first, 0, "A") for index in range(first)]
    slots += [((index + 0.5) / second, 1, "B") for index in range(second)]
    return "".join(letter for _, _, letter in sorted(slots))


def symmetric(first, second):
    """A row that reads the same from both ends, or None where both counts are odd."""
    if first == second and first % 2 == 0:
        return "ABBA" * (first // 2)
    if first % 2 and second % 2:
        return None
    half = spread(first // 2, second // 2)
    return half + "A" * (first % 2) + "B" * (second % 2) + half[::-1]


def swapped(letters):
    return letters.translate(str.maketrans("AB", "BA"))


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def centroid_choice(centroid):
    if centroid not in CENTROIDS:
        raise LayoutError(f"centroid {centroid!r} is not one of {', '.join(CENTROIDS)}")
    return centroid


def offset(rows, pitch=(1.0, 1.0)):
    """Centroid of side A less that of side B, in um for the given pitches, with every row centred."""
    sums = {"A": [0.0, 0.0, 0], "B": [0.0, 0.0, 0]}
    for row_index, letters in enumerate(rows):
        middle = (len(letters) - 1) / 2
        for column, letter in enumerate(letters):
            if letter in sums:
                total = sums[letter]
                total[0] += column - middle
                total[1] += row_index
                total[2] += 1
    if not sums["A"][2] or not sums["B"][2]:
        raise LayoutError(f"rows {' '.join(rows)} need units of both sides")
    first, second = ([total[axis] / total[2] for axis in (0, 1)] for total in (sums["A"], sums["B"]))
    return ((first[0] - second[0]) * pitch[0], (first[1] - second[1]) * pitch[1])


def distance(rows, pitch=(1.0, 1.0)):
    dx, dy = offset(rows, pitch)
    return max(abs(dx), abs(dy))


def point_symmetric(first, second, rows):
    """Rows that map onto themselves, letter for letter, under a half turn about the middle.

    Both centroids then sit on the middle. None where both counts are odd, since a half turn leaves
    only one cell in place.
    """
    total = first + second
    if total % rows or (first % 2 and second % 2):
        return None
    columns = total // rows
    cells = [[None] * columns for _ in range(rows)]
    half = total // 2
    orbits = [(index // columns, index % columns) for index in range(half)]
    for (row, column), letter in zip(orbits, spread(first // 2, second // 2)):
        cells[row][column] = letter
        cells[rows - 1 - row][columns - 1 - column] = letter
    if total % 2:
        cells[rows // 2][columns // 2] = "A" if first % 2 else "B"
    return ["".join(row) for row in cells]


def adjacent(rows):
    """Neighbours of the same side along the rows, fewer meaning better interleaved."""
    return sum(left == right for letters in rows for left, right in zip(letters, letters[1:]))


def closest(first, second, rows, pitch=(1.0, 1.0), balanced=False):
    """Rows of the given count that put the two centroids closest, best interleaved on a tie.

    balanced keeps each row's count of A equal to its count of B, as a resistor array's wiring needs.
    """
    total = first + second
    if total > SEARCH_LIMIT:
        raise LayoutError(f"{first} and {second} units are too many to search for the closest rows; the search takes {SEARCH_LIMIT} at most")
    columns = total // rows
    choices = []
    for chosen in combinations(range(total), first):
        taken = set(chosen)
        letters = "".join("A" if index in taken else "B" for index in range(total))
        grid = [letters[row * columns : (row + 1) * columns] for row in range(rows)]
        if balanced and any(row.count("A") != row.count("B") for row in grid):
            continue
        choices.append((round(distance(grid, pitch), 6), adjacent(grid), grid))
    if not choices:
        raise LayoutError(f"{first} and {second} units fill no balanced rows of {columns}")
    return min(choices)[2]


def shown(rows):
    return " over ".join(rows)


def apart(rows, pitch):
    """The centroid distance in words, in um, or in unit pitches where no pitch is given."""
    if pitch is None:
        return f"{distance(rows):.3g} times the unit pitch"
    return f"{distance(rows, pitch):.2f} um"


def unreachable(first, second, rows, centroid, pitch=None, balanced=False):
    """The closest rows where centroid is best, and otherwise a refusal that carries them."""
    best = closest(first, second, rows, pitch or (1.0, 1.0), balanced)
    if centroid == "best":
        return best
    raise NoCentroid(
        f"{first} and {second} units are both odd, so no whole rows give them one centroid; "
        f"centroid='best' draws {shown(best)} with the centroids {apart(best, pitch)} apart",
        best,
    )


def misfit(first, second, misfit_words, one_row, pitch=None, balanced=False):
    """The refusal of odd counts in a row count they do not fill, carrying the closest single row."""
    best = closest(first, second, 1, pitch or (1.0, 1.0), balanced)
    return NoCentroid(
        f"{misfit_words}, and both counts are odd, so no whole rows give them one centroid; "
        f"{one_row} with centroid='best' draws {best[0]} with the centroids {apart(best, pitch)} apart",
        best,
    )


def divisors(total, least=2):
    return [rows for rows in range(least, total + 1) if total % rows == 0]
