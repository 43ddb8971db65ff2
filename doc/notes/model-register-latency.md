# Register steps and delays below zero in the model

With each block's delay line shortened by the one step that its output register adds, a delay below one step could not be represented. The folders' fitted delay is about -22 ps at tt (their response has less phase than their pole alone), which the delay line clipped to a full step, so every fine signal came 70 ps late.

Cause: every block reads its inputs as the previous model step left them, so each block on a path adds one step (50 ps). The delay line cannot go below zero.

Fix: the delay lines hold the fitted delay itself, and the comparators latch later by the register steps of their path (four on the fine path, two on the coarse path), which puts the latching instant on the signal of the intended time. A folder's delay is carried by its four gain stages, each of which drives that folder alone, because a pure delay passes unchanged through the folder's static curve. The ring's and the masters' delays were already taken as latching instants.
