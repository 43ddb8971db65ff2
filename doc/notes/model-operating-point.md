# Operating point cost of the model's block simulations

The model's poles and delays were first to come from AC analyses of the whole front end at the 16 stage crossings, one `alter` of the input and one `ac` each.

Cause of the change: ngspice solves the operating point again for every analysis, and for the front end with the extracted input core and the 21 comparators that takes about 2,200 Newton iterations (direct Newton and dynamic gmin stepping fail, true gmin stepping converges), about 2 minutes of CPU each here. Sixteen AC points would have cost more than half an hour at every corner.

Fix: the bench runs two analyses of the front end, each paying for one operating point: the DC sweep that frontend_dc makes (201 points of 5 mV with the clock held), and one transient with a 97 MHz sine of 0.78 V pp (13.5 ns, 20 ps largest step). The poles are fitted to the harmonics of the transient's last whole period, with the DC transfer of the same netlist as the static part, and the delays to the zero crossings (doc/notes/model-delay-fit.md).
