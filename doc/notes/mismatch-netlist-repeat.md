# Mismatch: the seeded copies refused the sign-off's netlist with the analog top

With the analog top (`blocks/coctile.sp`) in the loop bench's cell list, the sign-off's netlist for the bench (`cells.spice`) holds every leaf block twice: once as its own cell and once again under `coctile`, word for word. ngspice reads that, and the ten cycles ran, but `coctile.mismatch.subcircuits` refused any repeated subcircuit, so every seeded copy failed with "subcircuit pfd is defined twice" and the loop bench stopped at tt and ss with no seeded copy to move onto the loop's offset (`.ci/run` on a clean clone of commit df732e9, stopped there). The parser now reads a repeat that is word for word the same as the first definition once and still refuses one that differs (`tests/test_mismatch.py`). On that run's own netlist at tt the copies then gave the row as 11.70 ps, the figure of the next sign-off.
