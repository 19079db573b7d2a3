"""Novtap: sizes, netlists, layouts and benches for a PWSCDC cyclic delay line."""

__version__ = "0.1.0"
