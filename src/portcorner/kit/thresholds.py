"""Measurement thresholds as the kit's Liberty header states them."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Thresholds:
    """Fractions of the supply (the header gives percent)."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def ramp_time(self, transition: float, edge: str) -> float:
        """Full 0-100 % linear ramp whose thresholded slew, as a table index, is `transition`.

        Liberty: measured (lower..upper) time = index * slew_derate_from_library.
        """
        lo, hi = (self.slew_lower_rise, self.slew_upper_rise) if edge == "rise" else (
            self.slew_lower_fall, self.slew_upper_fall)
        return transition * self.slew_derate / (hi - lo)

    def transition_from_measured(self, measured: float) -> float:
        """Table value for a measured threshold-to-threshold output time."""
        return measured / self.slew_derate
