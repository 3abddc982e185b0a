# Design benches outside the sign-off run: one stage's edge delay and the core alone at its fast
# end. `make stage` and `make core-fast` append them to a copy of realift.toml in build/.
[[bench]]
name = "stage"
deck = "benches/stage.sp"

[[bench]]
name = "core_fast"
deck = "benches/core_fast.sp"
minutes = 30
