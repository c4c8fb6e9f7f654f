# Magic extraction stalls on a broken via landing

`signoff extract signoff/pa_core.toml pa_core` normally takes about 2 s. On one draft of the layout, Magic ran at full load for 13 minutes before it was stopped, and a scratch extraction of the same GDS was still running when a 120 s limit ended it. That draft put Via2 cuts on hv strips where the generator's shortened Metal2 did not reach (V2.c1), and left a 0.2 um Metal2 notch between a strip and its riser (M2.b). Magic's own DRC found both, and once the Metal2 under every cut and the riser overlap were drawn the extraction took 2 s again. Run Magic's DRC on the GDS before extracting, and give any extraction outside signoff a time limit.
