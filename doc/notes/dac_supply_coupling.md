# Supply ripple coupled through the DAC switch gates

Every on switch of the fp_dac tree has its gate on a code line or a complement, and both swing to the logic rail, so supply ripple reaches the string through the switch gate capacitance. With 2 kohm units (128 kohm string) and 0.5 um switches, the DAC output carried -41 dB of the VDD ripple at 1 MHz and -21 dB at 10 MHz at mid code. The buffer gain of 3 then limited the closed-loop rejection at the buffer output to 32 dB at 1 MHz, short of the 38 dB that the ripple budget needs.

The coupled ripple scales with the tap impedance, so the unit was cut to 456 ohm (29 kohm string, 8.2 uW charged at 1.2 V, inside the 0.01 mW allowance), the switches were narrowed to 0.3 um, and a 0.95 pF cap_cmim was placed at the DAC output. The DAC output now carries about -59 dB at 1 MHz. The psrr bench drives the high code bit from the rippling rail to keep this path in view.
