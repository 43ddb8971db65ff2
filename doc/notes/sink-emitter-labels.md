# Ladder sink emitters lost their names in the extraction

Once signoff/slif.toml gave input_core its layout key, the clock_stopped run at tt (commit 20c0989) ended with 'RHS "v(xslif.lt16) - v(xslif.xcore.esink1)" invalid', an ngspice error that voids a run, and the whole-converter runs of that commit, which take VCE the same way, were stopped before their end. The extracted netlist had no nets esink0 and esink1: it named them emitter and emitter_.

Cause: the ladder sink has two alike branches (Nx=10 npn over 350 ohm), so the match cannot tell which extracted emitter is which schematic net, and the extraction kept Magic's own names for those two nets alone. Every other net of the cell kept its schematic name. The benches take every npn's VCE by the schematic's net names (tools/npn_pairs.py), so they asked for nets that did not exist.

Fix: layout/input_core.py labels the two emitter risers on Metal2 (esink0, esink1), commit 194dce4. The extracted netlist then holds both names, the ports are unchanged, and `signoff run signoff/input_core.toml` still passes DRC, LVS, extraction, its DC row and the planted layout fault (clone of commit 434e40a, and the CI run of commit a48a0f0).
