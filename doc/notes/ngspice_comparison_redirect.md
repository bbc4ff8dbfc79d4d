# Comparison operators in ngspice control scripts

A read-back of the controller's code bits was first written as `let n = (bit0 > half) + ...`. ngspice took the `>` in the control section as an output redirect, printed "ambiguous output redirect", left `n` undefined and still exited with status 0, so the figure came out empty.

Control scripts use the `gt`, `lt`, `ge` and `le` operators instead.
