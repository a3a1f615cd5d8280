"""lavender-quad: the measurement of a trimmed 1.000 MHz quadrature sine source.

``lavender_quad.rawfile`` reads ngspice raw files strictly; ``lavender_quad.measure`` takes
the specification's figures (frequency, Io1-to-Io2 phase, THD, amplitude, supply current,
start-up time, ripple spur) from the waveforms, and runs as
``python3 -m lavender_quad.measure MODE RAW``. The modules are not imported here, so that
``-m`` runs measure.py once, as the main module.
"""

__version__ = "0.1.0"
