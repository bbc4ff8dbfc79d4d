# Timestep failure at high drive in the p1db bench

At slow_cold and code 63 the 10 dBm transient stopped with "Timestep too small" at the control node, because the 2 V source swing drives the varactor far outside its control window. The sweep now ends at 8 dBm, which still brackets the compression point at every code measured so far. A code that has not compressed by 8 dBm is reported at 8 dBm, a lower bound that the post script states in its log.
