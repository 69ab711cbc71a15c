# Sign-off run before the layout

table.md and values.csv are copies of spec/table.md and spec/values.csv as
written by `signoff run signoff/phoquad.toml` in .ci/run on a clean clone of
commit 7bd8632, when every block, the core included, was simulated from its
schematic. `scripts/results_table.tcl` reads them for the README's
"schematic before layout" columns.
