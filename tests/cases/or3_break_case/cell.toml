function = "CLK & (A | B | C)"
style = "footed domino, PMOS keeper"
drive = 1
nearest_kit_gate = "sg13g2_or3_1"
release = "core"

# Devices removed by the keeper-deletion fault.
keeper = ["MPKEEP"]

interchangeable = []
