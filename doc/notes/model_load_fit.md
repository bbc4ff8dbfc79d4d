# Model load fit: C-V form, dispersion and the DC block

The first fit of the model's load used the placeholder equations: a tanh C-V curve, a series resistance blended between its end values, and Cdc and C1 fitted along with the varactor to the whole load's reflection at 57, 60.5 and 64 GHz. The figures in this paragraph and the next come from the model decks run by hand at typical on the extracted core (the cells that signoff gives the model bench), before the bench was complete. It missed the load's reflection phase by 4.6, 4.0 and 3.7 deg at the three frequencies, and the fitted Cdc ran off to about 2e5 pF, because a 1.35 pF block is only -j2 ohm at 60 GHz and trades against the other terms.

Three causes were found, each in the same run folders.

- The transition is not symmetric. The capacitance creeps up slowly towards full inversion at low control voltage (112 fF at 0.3 V, 127 fF at 0.1 V) and settles within about 50 mV on the depletion side. With Cdc and C1 held at their values, a tanh still missed by 5.0 / 3.6 / 4.0 deg, a generalised logistic by 2.4 / 1.2 / 2.0 deg and a sum of two logistic steps by 2.0 / 0.85 / 1.8 deg.
- The varactor branch is dispersive. Its de-embedded capacitance falls by about 1.7 % and its resistance by about 5 % from 57 to 64 GHz, so one C(V) and R(V) for all three frequencies leaves about 1 deg at the band edges.
- A fitted Cdc has no meaning, as above.

The fit now takes Cdc and C1 from the probed nodes of the load (`model_load.sp` writes the voltages between Cdc, L2, C1 and L1), keeps L1 and L2 at their drawn values, and fits only the varactor branch. The capacitance follows the channel charge q = ln(1 + exp((VGS - v0) / vw)) as cv_min + cv_slope VGS + cv_channel q / (q_knee + q), and both C and R carry a linear dispersion term about 60.5 GHz. With these the load fit is within 1.1 to 1.4 deg at the three frequencies and the S21 phase at 60 GHz within 0.44 to 0.89 deg of the transistors over the five corners (model bench, extracted, commit 001e097).

The resistance peak in the transition matters as well. Refitting the same five run folders with rs_peak held at 0, so that R only blends its end values, gives 0.67 to 1.75 deg in place of 0.44 to 0.89 deg.
