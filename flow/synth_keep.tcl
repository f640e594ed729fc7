# ---------------------------------------------------------------------------
# synth_keep.tcl : keeps every register of the logic through synthesis
# ---------------------------------------------------------------------------

# Yosys merges registers that always hold equal thermometer bits, and one
# register then drives several ports through a buffer tree that breaks tco.
# Each output keeps its own register instead.
setattr -set keep 1 {t:$aldff} {t:$adff}
