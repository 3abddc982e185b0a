# The trim bench, kept out of the sign-off run: at this circuit's simulation speed one run
# takes over an hour. `make trim` appends it to a copy of realift.toml in build/.
[[bench]]
name = "trim"
command = "python3 -m trim.bench"
cell = ["delay", "divider", "comparator", "ctrl", "pump", "por"]
minutes = 90

