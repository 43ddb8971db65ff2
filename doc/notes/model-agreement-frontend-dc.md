# Model agreement against frontend_dc's own deck

The model bench's agreement figure compares the model's transition levels with the masters' levels of the bench's own DC sweep, from which the model is fitted, so an error in that deck would move both sides alike. Running frontend_dc's deck inside the model bench at tt, in a folder that no fit reads, was built and run, first taken out again, and is now landed.

With the core unit by unit, as signoff's frontend_dc bench runs it, the deck gave 0.056 LSB against 0.061 LSB from the bench's own sweep (`signoff sim signoff/slif.toml model --corner tt` on the tree of commit 8c0a6b5 with the change), and its table equalled frontend_dc's own byte for byte. The unit-by-unit core is then one more cell in the model bench's cell list, and signoff prepares it before the bench at every corner and in the copy of the planted ring fault, about 8 minutes each on the slower machine. CI's time on that machine, about 114 minutes for commit 7a28289, cannot take that.

With the merged core of the bench's own cells the same deck converged at tt with the cascoded clock receiver (0.0594 LSB in the CI run of commit 7a28289), but on the landed receiver its operating point at -0.6 V failed: dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with 'timestep too small' at the VBH reference's collector diode (an ngspice run of the deck in a run folder written as signoff writes it). The cause was not isolated. The unit-by-unit core converged from the same deck on the landed receiver.

Fix: frontend_dc's deck now also starts the clock buffer at its held levels (doc/notes/frontend-dc-operating-point.md), and the clock receiver has the 0.25 V swing of doc/notes/clock-receiver-swing.md. With both, the merged-core deck converged at tt in a run folder written as signoff writes them (63 s of CPU), with a peak INL of 0.2004 LSB and an LSB of 12.5254 mV against 0.2003 LSB and 12.5267 mV from the unit-by-unit core's run of the same deck. The model bench runs it again at tt beside its block simulations and takes transition_error_lsb against its masters. In a run of `model/bench.py` at tt on the tree with that receiver and deck, in a folder set up as signoff sets it, the deck finished in 60 s of wall time, and the model gave 0.0594 LSB against it (worst at transition 63) and 0.0614 LSB against its own DC sweep, which the bench prints for reference only; the bench took 288.6 s of CPU with every child. The ring fault's copy runs the same deck at tt, on the same merged core, so no cell is added to signoff's preparation. The whole `.ci/run` of commit aea8c20 gave 0.0594 LSB at tt, and its ring fault was caught with the deck in its copy.
