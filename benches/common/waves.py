# ----------------------------------------------------------------------------
# waves.py     waveforms read from ngspice, and their crossings
# ----------------------------------------------------------------------------
from __future__ import annotations

import bisect
import math
from pathlib import Path


class WaveError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

# ngspice's wrdata with wr_singlescale and wr_vecnames writes one header
# line of names led by time, then one row for each time point.
class Waves:
    def __init__(self, names: list, rows: list, source: str = "waveforms"):
        if not names or names[0] != "time":
            raise WaveError(f"{source}: the first column is not time")
        if len(set(names)) != len(names):
            raise WaveError(f"{source}: a column name appears twice")
        if len(rows) < 2:
            raise WaveError(f"{source}: fewer than two time points")
        self.source = source
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
        self.time = self.columns["time"]
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise WaveError(f"{source}: time does not rise from row to row")

    @classmethod
    def read(cls, path) -> Waves:
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise WaveError(f"cannot read {path}: {error.strerror}") from None
        if not lines:
            raise WaveError(f"{path} is empty")
        names = [name.lower() for name in lines[0].split()]
        rows = []
        for number, line in enumerate(lines[1:], 2):
            words = line.split()
            if len(words) != len(names):
                raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveError(f"{path}:{number}: a value is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}:{number}: a value is not finite")
            rows.append(values)
        return cls(names, rows, str(path))

    def __getitem__(self, name: str) -> list:
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"{self.source} has no column {name}") from None

    @property
    def end(self) -> float:
        return self.time[-1]

    # ------------------------------------------------------------------ values

    def at(self, name: str, when: float) -> float:
        values = self[name]
        if not self.time[0] <= when <= self.time[-1]:
            raise WaveError(f"{self.source}: {when:.4g} s is outside the run")
        index = bisect.bisect_right(self.time, when)
        if index >= len(self.time):
            return values[-1]
        before, after = self.time[index - 1], self.time[index]
        share = (when - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossings(self, name: str, level: float, edge: str = "either", start: float = 0.0,
                  stop: float | None = None) -> list:
        if edge not in ("rise", "fall", "either"):
            raise WaveError(f"no edge called {edge}")
        stop = self.end if stop is None else stop
        values, found = self[name], []
        for index in range(1, len(self.time)):
            low, high = values[index - 1], values[index]
            rising = low < level <= high
            falling = low > level >= high
            if not (rising or falling):
                continue
            if (edge == "rise" and not rising) or (edge == "fall" and not falling):
                continue
            before, after = self.time[index - 1], self.time[index]
            when = before + (level - low) / (high - low) * (after - before)
            if start <= when <= stop:
                found.append(when)
        return found

    def first_crossing(self, name: str, level: float, edge: str = "either", start: float = 0.0,
                       stop: float | None = None) -> float | None:
        found = self.crossings(name, level, edge, start, stop)
        return found[0] if found else None

    def time_above(self, name: str, level: float, start: float, stop: float) -> float:
        if stop <= start:
            raise WaveError(f"{self.source}: the window ends before it starts")
        points = [start] + [t for t in self.time if start < t < stop] + [stop]
        total = 0.0
        for left, right in zip(points, points[1:]):
            low, high = self.at(name, left) - level, self.at(name, right) - level
            if low >= 0 and high >= 0:
                total += right - left
            elif low > 0 or high > 0:
                total += (right - left) * max(low, high) / abs(high - low)
        return total

    def extreme(self, name: str, start: float, stop: float) -> tuple:
        values = [self.at(name, start)] + [value for t, value in zip(self.time, self[name]) if start < t < stop]
        values.append(self.at(name, stop))
        return min(values), max(values)
