# Phase margin wrap in the loop bench

The planted fault that returns the Miller capacitor to the mirror node made the loop bench print a phase margin of 284 degrees, a pass. The loop-gain phase was unwrapped from the first frequency point and reached the crossover above zero, so 180 plus that phase fell outside the range a margin can take. The bench now folds the margin into (-180, 180], and the fault reads -76 degrees.
