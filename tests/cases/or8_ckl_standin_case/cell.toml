function = "CLK & (A | B | C | D | E | F | G | H)"
style = "footed domino, conditional keeper"
drive = 1
nearest_kit_gate = "two sg13g2_or4_1 and sg13g2_or2_1"
release = "core"

# Devices removed by the keeper-deletion fault. K1 and K2 together are the keeper.
keeper = ["MPK1", "MPK2"]

interchangeable = [["A", "B", "C", "D", "E", "F", "G", "H"]]
