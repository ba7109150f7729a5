"""Which stimulus sdfrtp_1's tables are measured under: its decks still drive every pin
with a linear ramp of the header's slew thresholds, and its written pins say so
(`driver_waveform_rise/fall : "ramp"`), where combinational and three-state tables use the
library's driver waveform (`char.stimulus`).  Until the flop's decks move to the driver,
this stands on the unmet list."""
from __future__ import annotations

from portcorner.output import driver_waveform, flop_out

import unmet


def test_flop_tables_are_measured_under_the_driver_waveform(request):
    stated = flop_out.PIN_WAVEFORM
    unmet.figure(request.node.name, stated != driver_waveform.RAMP,
                 f"sdfrtp_1's delay, check and pin-capacitance decks drive its pins with "
                 f"linear ramps (its pins state {stated!r})",
                 "every table under the library's driver waveform")
