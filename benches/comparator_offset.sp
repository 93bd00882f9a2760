* vband comparator offset bench: cancelled threshold of the detector, buffers, holds and comparator

.include $ROOT/benches/comparator_threshold.inc

* A search that never saw both outcomes prints no threshold, so the row fails.
.control
if seen_hi + seen_lo < 2
  echo "no threshold inside +-0.5 dB"
else
  echo "threshold_mv = $&threshold"
end
.endc

.end
