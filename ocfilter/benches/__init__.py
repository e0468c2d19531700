"""Transistor-level benches: each is a jinja2 SPICE deck in this folder plus the Python that
renders it, runs it (ocfilter.spice.run) and turns the waveform into figures."""
