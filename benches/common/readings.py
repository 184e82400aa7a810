# ----------------------------------------------------------------------------
# readings.py     Q crossings and levels of a bench run
# ----------------------------------------------------------------------------
from __future__ import annotations

from spice import BenchError


# Readings of v(q_TAG) probes
class QRun:
    def __init__(self, waves, vdd: float):
        self.waves, self.vdd = waves, vdd

    def q_crossing(self, tag: str, new: int, after: float, share: float = 0.5):
        return self.waves.first_crossing(f"v(q_{tag})", share * self.vdd, "rise" if new else "fall", after)

    # A Q that ends between the rails counts as not holding `level` here,
    # where a search only asks which side of an edge a trial lies on.
    def q_ends_at(self, tag: str, level: int) -> bool:
        value = self.waves.at(f"v(q_{tag})", self.waves.end)
        return value > 0.9 * self.vdd if level else value < 0.1 * self.vdd

    def q_final(self, tag: str) -> int:
        value = self.waves.at(f"v(q_{tag})", self.waves.end)
        if 0.1 * self.vdd < value < 0.9 * self.vdd:
            raise BenchError(f"Q of {tag} ends at {value:.3f} V, between the rails")
        return int(value > self.vdd / 2)

    # 50% delay, 20% to 80% slew
    def delay_and_slew(self, tag: str, new: int, start: float) -> tuple:
        middle = self.need(self.q_crossing(tag, new, start), f"Q {tag}")
        low = self.need(self.q_crossing(tag, new, start, 0.2), f"Q {tag} at 20%")
        high = self.need(self.q_crossing(tag, new, start, 0.8), f"Q {tag} at 80%")
        return middle - start, abs(high - low)

    @staticmethod
    def need(value, what: str) -> float:
        if value is None:
            raise BenchError(f"no crossing found for {what}")
        return value
