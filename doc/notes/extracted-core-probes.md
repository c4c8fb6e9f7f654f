# Probes that the extracted core renames

The main bench probed `@n.xpa.xcore.xlv.nsg13_lv_nmos[ids]`, `@n.xpa.xcore.xhv.nsg13_hv_nmos[ids]` and the inner node of the shunt capacitor, `v(xpa.xcore.xcx.1)`. The extracted netlist is flat and numbered by Magic: the lv device is 80 instances of one finger each (X4, X5, X8, ...), the hv device 100 (X2, X7, X13, ...) and the shunt capacitor X66, whose inner node is `v(xpa.xcore.x66.1)`. The numbers change with any edit of the layout, so no bench can name them. Labelled nets keep their names (`mid`, `gate`, `s1`). The main bench now keeps only the exact stack loss (`p_stack`), and the split into lv channel, hv channel and shunt ESR moved to the `split` bench of `benches/split.toml`, which `make loss-split` runs on the schematic.
