# clock8_stopped's operating point at mid-scale

The first clock8_stopped deck, SLIF's stopped-clock bench on SLIF8 with the input at mid-scale, failed at tt before its transient began. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and the run gave no figure.

Cause: SLIF8's middle transition (code 128) lies at exactly 0 V of differential input, so at mid-scale a fine comparator sits on its threshold. With every slave latch held in one state by .ic, as in the converter benches, no fallback of the operating point converged there. Each row below is the same deck at tt, run by hand up to its operating point.

| change | operating point |
| --- | --- |
| none | failed by every fallback |
| the clock buffer's starting levels left out | failed by every fallback, after 297 s |
| the slave latches given .nodeset in place of .ic | converged by true gmin stepping, but every slave latch sat within 33 uV of balance, the metastable state that the .ic is there to avoid |
| the input 1.5625 mV above mid-scale, .ic kept | converged by true gmin stepping in 53 s |

Fix: SLIF8's stopped-clock bench holds the input at the middle of code 128, half an LSB (1.5625 mV) above mid-scale, through the same 50 ohm a side. SLIF's bench keeps its input at mid-scale, where its operating point converges. bias8_loop keeps mid-scale too, because its .nodeset starting levels converge there.

With the fix the bench runs through at tt and at fast with -20 C. After each move of the clock pins VBH is back within 1 uV of its final value by 36 ns at tt and every latch within 1 mV by 2 ns, so SLIF's 60 ns holds serve SLIF8 as well. A rerun at tt with trtol = 0.5 in place of 1 moved the highest VCE by 0.07 mV (1.24765 against 1.24759 V).
