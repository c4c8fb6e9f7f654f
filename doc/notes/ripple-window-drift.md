# Output drift inside the ripple window

The ripple benches measured their sidebands over two ripple periods from 12 ns, and the drain-rail bench at tt gave -42.9 dBc below the carrier and -46.3 dBc above it. A ripple tone on the rail makes the two sidebands nearly equal, so the difference pointed at something else in the window. The spectrum of the datasheet's plot showed the bins 24.4 MHz from the carrier, where no ripple tone falls, at -40.6 dBc in the drain-rail bench and -39.6 dBc in the driver-rail bench.

The output was still drifting in phase and amplitude over the window. The LO starts at 1 ns, and the load it puts on the quiet and input rails settles with the 15.5 ns mode of the rail filter, which is longer than the 12 ns before the window. The drift leaked into every bin of the rectangular window, the ripple bins included.

## Fix

Both ripple benches now settle for 32 ns, about twice that time constant, and run to 73 ns. At tt on the extracted core (`signoff sim signoff/paveclass.toml ripple_drain ripple_driver --corner tt`) the drain-rail sidebands are -44.5 and -44.8 dBc, and the driver-rail sideband is -39.2 dBc against -38.6 dBc from the earlier window. The model bench's driver-rail run already used a window from 32 ns.
