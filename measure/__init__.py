from .histogram import sine_histogram_transitions
from .linearity import Linearity, dnl_inl
from .spectrum import enob, sndr
from .transitions import crossing, transitions_from_comparators, transitions_from_sweep

__all__ = [
    "Linearity",
    "crossing",
    "dnl_inl",
    "enob",
    "sine_histogram_transitions",
    "sndr",
    "transitions_from_comparators",
    "transitions_from_sweep",
]
