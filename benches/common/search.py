# ----------------------------------------------------------------------------
# search.py     edge of a pass and fail region, by count
# ----------------------------------------------------------------------------
from __future__ import annotations


class SearchError(Exception):
    pass


# The failing end may lie above or below the passing one, and the passing
# end is returned. Each round tries `width` points at once, so that the
# caller can run them side by side.
# Halving a span of 2^k resolutions leaves rounding in the last digits, so a
# bracket a part in 10^9 past the resolution counts as within it.
ROUNDING = 1e-9


def within(failing: float, passing: float, resolution: float) -> bool:
    return abs(passing - failing) <= resolution * (1 + ROUNDING)


def edge(trial, failing: float, passing: float, resolution: float, width: int = 1, rounds: int = 40) -> float:
    if resolution <= 0:
        raise SearchError("the resolution must be above zero")
    if width < 1:
        raise SearchError("a round must try at least one point")

    # Bracket
    ends = trial([failing, passing])
    if len(ends) != 2:
        raise SearchError(f"the trial gave {len(ends)} outcomes for 2 points")
    if ends[0] or not ends[1]:
        raise SearchError(f"the search is not bracketed: {failing:.6g} "
                          f"{'passes' if ends[0] else 'fails'} and {passing:.6g} "
                          f"{'passes' if ends[1] else 'fails'}")

    # Narrow by rounds
    for _ in range(rounds):
        if within(failing, passing, resolution):
            return passing
        step = (passing - failing) / (width + 1)
        points = [failing + step * index for index in range(1, width + 1)]
        outcomes = trial(points)
        if len(outcomes) != len(points):
            raise SearchError(f"the trial gave {len(outcomes)} outcomes for {len(points)} points")
        first = next((index for index, passed in enumerate(outcomes) if passed), len(points))
        if not all(outcomes[first:]):
            raise SearchError(f"the outcome is not monotonic between {failing:.6g} and {passing:.6g}")
        if first > 0:
            failing = points[first - 1]
        if first < len(points):
            passing = points[first]
    if within(failing, passing, resolution):
        return passing
    raise SearchError(f"no edge within {resolution:.6g} after {rounds} rounds")
