# Geometry of the kit's MOS generators

Three properties of `magic::gencell sg13g2::sg13_*` that the layout script relies on:

- `w` is the width of one finger, not the total. LVS matched the drawn devices to `cells/pa_core.sp` only with `w` set to the total width over `nf`.
- The gate contact strip in Metal1 spans from the centre of the first source/drain strip to the centre of the last one, not from the edge of the active area. A Metal1 extension drawn from the active edge leaves a 0.15 um gap (M1.b), so every extension overlaps the strip by 0.3 um.
- With `viasrc` or `viadrn` below 100 and an anchor (`+` bottom, `-` top), the Via1 and Metal2 stop about 0.25 um short of the strip end. Risers and Via2 landings drawn from the strip end therefore need Metal2 of their own, overlapping the generator's by about 1 um.

`topc 1 botc 0` moves the device off the centre of its bounding box, so the script keeps both gate contacts on every device and places each by the centre of its box.
