# Test inputs

`tank_tt.json` is the typical-corner tank of the `dco_range` bench, taken from `signoff sim signoff/txpll.toml dco_range --corner tt` at commit 537019b (schematic): the fitted inductance and fixed capacitance per side, the step of each coarse bit, and the step of each fine unit in thermometer order from the bench's bank capacitance run.
