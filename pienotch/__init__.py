"""Measurement code for the pienotch-lna benches.

Modules:

- ``pienotch.rawfile``: reader for ngspice ASCII raw files and for
  ``name = number`` figures in an ngspice log.
- ``pienotch.rf``: RF measurements on numpy arrays (dB, stability factor,
  image rejection, band extremes, worst-case picks, 1 dB compression, tone
  amplitude, noise figure).

Import the modules themselves; this file imports nothing on purpose.
"""
