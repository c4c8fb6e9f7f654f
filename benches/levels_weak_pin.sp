levels_weak_pin: the levels bench with the bias pin through 1 kohm
.param bias_source = 1k
.include $ROOT/benches/levels.inc
.end
