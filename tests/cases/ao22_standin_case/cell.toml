function = "CLK & (A1 & A2 | B1 & B2)"
style = "footed domino, PMOS keeper"
drive = 1
nearest_kit_gate = "sg13g2_a22oi_1 and sg13g2_inv_1"
release = "core"

# Devices removed by the keeper-deletion fault.
keeper = ["MPKEEP"]

# Each input's device has terminals of its own, so no pins are interchangeable.
interchangeable = []
