function = "CLK & A"
style = "footed domino, PMOS keeper"
drive = 1
nearest_kit_gate = "sg13g2_and2_1"
release = "first"

# Devices removed by the keeper-deletion fault.
keeper = ["MPKEEP"]

interchangeable = []
