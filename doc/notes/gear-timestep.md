# Whole-converter transients stopping at clock edges

In the first sign-off run of the whole converter, three of the six runs stopped with 'timestep too small': converter_ramp at tt (0.75 ns) and fast (0.55 ns), both at the bias reference xbias.xqr1, and converter_sine at fast (5.0 ns) at a folder pair. They used gear integration with a 50 ps maximum step. With trapezoidal integration the fast runs stopped at 2.5 and 12.5 ns, again at xbias.xqr1, and the tt runs at 107 and 137 ns at the comparator's level-shift pair (xcmp4.xqa and xcmp0.xqa). Every stop fell on a clock edge.

Cause: at each clock edge the 19 comparators' tails switch together. The kick reached nodes with almost no capacitance of their own, the undecoupled bias lines and IREF pin, which an ideal current feeds, and the internal nodes of the comparator and clock buffer (the HV PMOS mirror gates in particular), which had no wire load. Newton iterations there failed until the step collapsed.

Fix: the bias lines and the IREF pin get MIM decoupling (2 pF on VBH, 1 pF on VBL, VCAS and IREF), every internal node of the comparator and clock buffer gets 2 fF of estimated wire load, and the comparator outputs and DCLK carry their estimated encoder loads in the benches. The benches use the default trapezoidal integration with up to 100 Newton iterations a time point (itl4=100). With these, converter_sine and converter_ramp at fast ran through 16 ns, past the earlier stops, but in the full sign-off runs they stopped again at 22.5 and 27.5 ns, at a gain-stage cascode and at a comparator's level-shift pair.

Still open at the fast corner. Two more tries, each over the first 40 ns of converter_sine at fast, did not get through: 0.5 pF more on the VBL reference's node irl (stopped at 5.0 ns), and 100 ps clock edges in place of 50 ps (stopped at 15.1 ns, at xbias.xqr1). A third, gear integration with the same fixes, was stopped before it reached a result, to free the machine for the sign-off. A run without the encoder's d_cosim and bridges stopped at 2.5 ns, at a comparator's level-shift pair, so the digital side is not the cause. The fast-corner rows of the converter benches stay pending with this reason.
