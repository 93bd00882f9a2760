# Records too long for CI, run by hand (make compression, make cal-mismatch).
include = "signoff/vband.toml"

# At tt: an AC search for the best code, a 4 ns transient at -45 dBm and a 125 ns staircase
# from -37 to -30 dBm in 1 dB steps.
[[bench]]
name = "compression"
deck = "benches/compression.sp"
minutes = 30

# At each corner: an AC search for the best code, then a 96 ns transient at that code with the
# cal bench's tone and supply, read at the now samples of the cal bench's search.
[[bench]]
name = "drift"
deck = "benches/drift.sp"
minutes = 30
