"""Benches, measurements and the edge-by-edge model of the transmit-clock PLL."""
