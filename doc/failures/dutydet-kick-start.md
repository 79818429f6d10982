# Kick measured from the middle of the first edge

The first run of the planted case `tests/cases/window-on-section.patch` (`make window-on-section CORNER=tt`, commit 35888de, 2026-12-22) stopped with "the two copies differ before the check" and gave no ctrl_kick. The measurement checks that the checked and the quiet copy agree at the start of the check, and the bench gave it the time of the first select change, which is the middle of that edge. With the section on ctrl, half a select swing already moves ctrl there. The bench now judges the kick from 0.1 ns (five edge widths) before the first select edge. The same case then missed ctrl_kick at 10.941 mV (`doc/runs/window-on-section-tt.txt`), and the unpatched detector's figures did not move.
