# ----------------------------------------------------------------------------
# clock.py     CK waveforms of the benches
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

EDGE = 30e-12     # CK rail to rail, default


@dataclass
class Clock:
    ramp: float = EDGE
    high: float = 1.0e-9
    low: float = 1.0e-9
    first: float = 0.6e-9      # 50% point of the first rise
    cycles: int = 3
    held: bool = False         # rises once and stays high

    @classmethod
    def slow(cls, ramp: float) -> Clock:
        settle = ramp + 1.0e-9
        return cls(ramp=ramp, high=settle, low=settle, first=settle / 2 + ramp / 2 + 0.1e-9)

    @property
    def period(self) -> float:
        return self.high + self.low

    def rise(self, cycle: int) -> float:
        return self.first + cycle * self.period

    def fall(self, cycle: int) -> float:
        return self.rise(cycle) + self.high

    # High time, half-low margins
    def window(self, cycle: int) -> tuple:
        return self.rise(cycle) - self.low / 2, self.fall(cycle) + self.low / 2

    def points(self, vdd: float) -> list:
        half = self.ramp / 2
        points = [(0.0, 0.0)]
        for cycle in range(self.cycles):
            points += [(self.rise(cycle) - half, 0.0), (self.rise(cycle) + half, vdd)]
            if not self.held:
                points += [(self.fall(cycle) - half, vdd), (self.fall(cycle) + half, 0.0)]
        return points

    @property
    def stop(self) -> float:
        return self.first + self.high if self.held else self.window(self.cycles - 1)[1]
