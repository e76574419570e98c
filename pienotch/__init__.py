"""Measurement, trim and bench code of pienotch-lna."""
