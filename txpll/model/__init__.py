"""Edge-by-edge model of the PLL."""
