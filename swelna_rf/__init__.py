"""Measurements and trim pick of the swelna D-band LNA."""

from swelna_rf.measure import (
    MeasurementError,
    mu,
    mu_min,
    mu_prime,
    mu_prime_min,
    nf_db,
    read_network,
    s_db,
    worst_db,
)
from swelna_rf.trim import TrimError, TrimPick, pick_codes

__all__ = [
    "MeasurementError",
    "TrimError",
    "TrimPick",
    "mu",
    "mu_min",
    "mu_prime",
    "mu_prime_min",
    "nf_db",
    "pick_codes",
    "read_network",
    "s_db",
    "worst_db",
]
