function = "A | B | C | D | E | F | G | H | I | J | K | L | M | N | O | P"
style = "evaluation network only"
drive = 1
nearest_kit_gate = "none"
release = "first"
keeper = []
interchangeable = [["A", "B", "C", "D", "E", "F", "G", "H", "I", "J", "K", "L", "M", "N", "O", "P"]]
