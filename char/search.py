# Bounded constraint searches
from dataclasses import dataclass

FIRST_STEPS = 8
NEIGHBOUR_STEPS = 3
WIDER_STEPS = 5
WIDER = 8


class SearchError(Exception):
    pass


@dataclass
class Bracket:
    """The smallest passing and the largest failing value tried, and the number of trials."""
    passing: float = None
    failing: float = None
    count: int = 0

    @property
    def decided(self):
        return self.passing is not None and self.failing is not None


def bisect(low, high, steps, passing=None, failing=None):
    """Generator: yields each value to try and is sent whether the cell passed there.

    A pass is taken to hold for every larger value. Each step halves the bracket between the largest
    failing and the smallest passing value. The last step tries an end of the range instead when that
    side has not been seen yet, so a boundary just inside the range is told from one just past it."""
    if steps < 2 or not low < high:
        raise SearchError(f"a bisection needs two steps and a range, not {steps} over {low:g} to {high:g}")
    found = Bracket(passing, failing)
    for step in range(steps):
        last = step == steps - 1
        if last and found.failing is None:
            value = low
        elif last and found.passing is None:
            value = high
        else:
            value = ((low if found.failing is None else found.failing)
                     + (high if found.passing is None else found.passing)) / 2
        verdict = yield value
        found.count += 1
        if verdict is None:
            raise SearchError(f"no verdict at {value:.6g}")
        if verdict:
            found.passing = value if found.passing is None else min(found.passing, value)
        else:
            found.failing = value if found.failing is None else max(found.failing, value)
    return found


def first_entry(low, high, steps=FIRST_STEPS, floor=False):
    """Generator returning (the smallest passing value tried, trials) over a stated range. With floor, the
    low end is the least value that the entry may take, and a pass there gives that end."""
    found = yield from bisect(low, high, steps)
    if found.failing is None and not (floor and found.passing == low):
        raise SearchError(f"the cell passes at {low:.6g}, the low end of the range, so the boundary lies below it")
    if found.passing is None:
        raise SearchError(f"the cell fails at {high:.6g}, the high end of the range, so the boundary lies above it")
    return found.passing, found.count


def neighbour_entry(guess, half, floor=None):
    """Generator returning (the smallest passing value tried, trials) around a neighbour's result.

    The bracket is guess +- half in NEIGHBOUR_STEPS trials. Where the boundary lies past one of its ends,
    one more bracket WIDER times as wide is searched beyond that end in WIDER_STEPS trials, so an entry
    never takes more trials than a first entry. A boundary past that too fails the search. No bracket
    reaches below floor, and a pass at floor gives floor."""
    low, high = guess - half, guess + half
    if floor is not None:
        low, high = max(low, floor), max(high, floor + half)
    found = yield from bisect(low, high, NEIGHBOUR_STEPS)
    count = found.count
    if not found.decided and not (found.failing is None and found.passing == floor):
        if found.failing is None:
            low, high = low - WIDER * half, low
            if floor is not None:
                low = max(low, floor)
            if not low < high:
                raise SearchError(f"the cell passes at {high:.6g} and no bracket reaches below {floor:.6g}")
            found = yield from bisect(low, high, WIDER_STEPS, passing=found.passing)
        else:
            low, high = high, high + WIDER * half
            found = yield from bisect(low, high, WIDER_STEPS, failing=found.failing)
        count += found.count
    if not found.decided and not (found.failing is None and found.passing == floor):
        side = "below" if found.failing is None else "above"
        raise SearchError(f"the boundary lies {side} {low if side == 'below' else high:.6g}, past the wider bracket "
                          f"around the neighbour's {guess:.6g}")
    return found.passing, count


def table(shape, first_range, half_width, shift=None, floor=None):
    """Generator over a constraint table, entry by entry: yields (entry, value) and is sent the verdict.

    Entry (0, 0) bisects over first_range. Every other entry brackets around its neighbour, the entry
    before it in its row or, in the first column, the one above it; half_width(entry, neighbour) gives
    the bracket's half width. Past the first row the bracket's middle moves off the neighbour's result by
    the step that the row above made between the same two columns, and shift(entry, neighbour) moves it
    further. floor(entry) is the least value that an entry may take. Returns ({entry: value}, trials)."""
    rows, columns = shape
    found, count = {}, 0
    for i in range(rows):
        for j in range(columns):
            entry = (i, j)
            least = floor(entry) if floor else None
            if entry == (0, 0):
                low, high = first_range
                search = first_entry(low if least is None else max(low, least), high, floor=least is not None)
            else:
                neighbour = (i, j - 1) if j else (i - 1, j)
                guess = found[neighbour] + (shift(entry, neighbour) if shift else 0.0)
                if i and j:
                    guess += found[i - 1, j] - found[i - 1, j - 1]
                search = neighbour_entry(guess, half_width(entry, neighbour), least)
            try:
                value = next(search)
                while True:
                    value = search.send((yield entry, value))
            except StopIteration as stop:
                found[entry], trials = stop.value
                count += trials
            except SearchError as error:
                raise SearchError(f"entry {entry}: {error}") from None
    return found, count


def run(search, passes):
    """Drive one search with a function of the tried value, for a single search or a test."""
    try:
        request = next(search)
        while True:
            request = search.send(passes(request))
    except StopIteration as stop:
        return stop.value


def lockstep(searches, simulate):
    """Drive several searches together: each round gathers one request from every search still open and
    hands them to simulate in one go, which returns a verdict for each. Returns {name: result}."""
    pending, results = {}, {}
    for name, search in searches.items():
        try:
            pending[name] = next(search)
        except StopIteration as stop:
            results[name] = stop.value
    while pending:
        names = list(pending)
        verdicts = simulate([(name, pending[name]) for name in names])
        for name, verdict in zip(names, verdicts):
            try:
                pending[name] = searches[name].send(verdict)
            except StopIteration as stop:
                results[name] = stop.value
                del pending[name]
            except SearchError as error:
                label = " ".join(name) if isinstance(name, tuple) else str(name)
                raise SearchError(f"{label}: {error}") from None
    return results
