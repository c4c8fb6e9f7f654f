# Stage jitter printed for one edge only

The model bench printed each stage's jitter as `<stage>_jitter_fs`, taken from the turn-on path and then the turn-off path into one table. The LO buffer, the predriver and stage 2 lie on both paths, so their turn-off figures overwrote the turn-on ones, and the printed stage figures did not add up to `jitter_fs` (at tt the printed turn-on stages gave 42.2 fs against 45.4 fs). The edge totals and the floor were right, because they were added from each path's own table.

## Fix

The bench prints `<stage>_on_jitter_fs` and `<stage>_off_jitter_fs`. The turn-on figures of the signoff run at 0573c09 were read again from that run's records with the bench's own `stage_jitter`, and a later `signoff sim signoff/paveclass.toml model --corner tt` printed the same values (buffer 23.4 fs, predriver 30.1 fs, stage 2 9.7 fs on the turn-on edge).
