# Records too long for CI, run by hand (make compression, make cal-mismatch).
include = "signoff/vband.toml"

# One AC search and 36 transients of 4 ns at tt.
[[bench]]
name = "compression"
deck = "benches/compression.sp"
minutes = 30
