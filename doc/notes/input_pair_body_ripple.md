# Input pair bulk and supply ripple

With the fp_buffer input pair bulk on VDD, the body effect moved the tail node with the supply (-17 dB of the ripple at 1 MHz). The gate-source capacitance of the input device coupled that into INP through the DAC impedance, which the buffer amplifies like a signal.

The input pair bulk is now tied to its own source (TAIL), which leaves the tail node quiet. This lowers the pair's threshold and its common-mode headroom at INP = 0.1 V, so the nMOS mirror load was widened to 4/1 um for a lower gate-source voltage, and the output device was scaled with it to keep the current densities matched.
