# Output redirect in the bench's control block

The first comparator and clock buffer benches kept the largest VCE with `let vce_max_v = vce_max_v + (vce - vce_max_v) * (vce > vce_max_v)`. vce_max_v stayed at zero, and files named `vce_max_v)` and `half)` appeared in the run folder.

Cause: ngspice reads `>` on a control line as an output redirect, so the comparison never reached the expression parser.

Fix: the benches compare with `gt`, `ne` and `eq` inside `if` blocks, and no `>` or `<` is left in their control blocks.
