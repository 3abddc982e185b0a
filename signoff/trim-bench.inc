# The trim bench, kept out of the sign-off run: at this circuit's cost one corner with its five
# mismatch samples needs several CPU-hours, far beyond CI's budget. `make trim` appends it to a
# copy of realift.toml in build/. Every reading is a short run from the settled presets; up to
# ten of them at one corner and sample (four codes of the search, three VIN points).
[[bench]]
name = "trim"
command = "python3 -m trim.bench"
cell = ["delay", "divider", "comparator", "ctrl", "pump", "por"]
minutes = 90
