# Extracted core too slow to simulate

Magic extracts every finger of the drawn core as its own device, about 400 in all, and the `main` bench then took about 11 minutes a corner (`signoff run signoff/paveclass.toml`, five corners at once on eight cores), which put a whole sign-off run near two hours. Fingers with the same nets, model and geometry are exactly parallel, so `layout/merge_fingers.py` writes them as one instance with `m` set to their count, and both configurations name that copy as the core's extracted netlist. The `main` bench at tt gave the same figures to six digits in 41 s.

The first Makefile rule ran `signoff extract` on `signoff/pa_core.toml` after that configuration had been pointed at the merged copy, so on a clean build it asked for the file it was about to produce and failed. Magic's own extraction now comes from `layout/extract.toml`, which names no extracted netlist.
