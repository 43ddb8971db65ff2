# Transient operating point with reltol=1e-4

A front-end transient with `.option method=gear reltol=1e-4` spent more than four minutes in gmin stepping before its first time point, where the DC sweep of the same netlist had converged at once.

Cause: the tighter relative tolerance applies to the operating point too, and with about 3,400 npn the Newton iteration from gmin stepping did not settle within it.

Fix: the transient benches keep the default reltol and use KLU. The front end's operating point then converges in about 5 s.
