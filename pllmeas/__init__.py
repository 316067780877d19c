"""Waveform measurements for the dogpll benches."""


class MeasurementError(Exception):
    pass
