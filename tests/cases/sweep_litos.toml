include = "signoff/sweep_limits.toml"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
