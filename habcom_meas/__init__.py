"""Waveform measurements for the Habcom benches."""

from .disturbance import peak_disturbance, swing
from .power import mean_power
from .reader import Record, read_wrdata, spice_number
from .timing import Delay, delay, expected_decisions, rising_edges
from .transfer import (
    Ramp,
    agreement,
    codes_from_bits,
    ramp_analysis,
    sample_record,
    staircase,
    trip_point,
)
from .wave import MeasurementError, crossings

__all__ = [
    "Delay", "MeasurementError", "Ramp", "Record", "agreement", "codes_from_bits",
    "crossings", "delay", "expected_decisions", "mean_power", "peak_disturbance",
    "ramp_analysis", "read_wrdata", "rising_edges", "sample_record", "spice_number",
    "staircase", "swing", "trip_point",
]
