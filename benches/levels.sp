levels: the amplifier held at each level in turn, bias pin through 10 ohm
.param bias_source = 10
.include $ROOT/benches/levels.inc
.end
