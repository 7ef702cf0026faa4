# Entry of stl_rfbit_x1 for the characteriser's tests, until the cell joins cells/stl_functions.toml

[stl_rfbit_x1]
kind = "latch"
pins = [
  { name = "D", direction = "input" },
  { name = "GN", direction = "input" },
  { name = "RE", direction = "input" },
  { name = "BL", direction = "output", function = "IQ", three_state = "!RE" },
]
latch = { state = "IQ", inverted = "IQN", enable = "!GN", data_in = "D" }
about = "register bit, latch open while GN is 0, three-state read onto BL while RE is 1"
