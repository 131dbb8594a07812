"""Own benches: ngspice decks on extracted netlists, probes that return pass,
fail or error, and the bracketed bisection that turns probes into a figure.
An error is never a figure (the design reference, section 5)."""
