"""Error-and-noise model of the maypulse transmitter."""
