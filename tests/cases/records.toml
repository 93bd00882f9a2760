# Records too long for CI, run by hand (make compression, make cal-mismatch).
include = "signoff/vband.toml"

# At tt: an AC search for the best code, a 4 ns transient at -45 dBm and a 125 ns staircase
# from -37 to -30 dBm in 1 dB steps.
[[bench]]
name = "compression"
deck = "benches/compression.sp"
minutes = 30
