function = "CLK & (A | B | C | D | E | F | G | H | I | J | K | L | M | N | O | P)"
style = "footed domino, PMOS keeper"
drive = 1
nearest_kit_gate = "five sg13g2_or4_1"
release = "first"

# Devices removed by the keeper-deletion fault.
keeper = ["MPKEEP"]

interchangeable = [["A", "B", "C", "D", "E", "F", "G", "H", "I", "J", "K", "L", "M", "N", "O", "P"]]
