function = "DYN of two series stacks"
style = "test input"
drive = 1
nearest_kit_gate = "none"
release = "first"
keeper = []
interchangeable = []
