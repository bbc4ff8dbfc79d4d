# Tone estimate inside the p1db deck

The p1db bench chooses each input power from the compression that the deck measures after the transient before it, and `p1db_post.py` then measures every transient again. The deck first took the tone by resampling the output and source onto the 0.5 ps grid with `linearize` and summing against a sine and a cosine over the last 18 periods. That estimate differed from the post script's least-squares fit on the raw time points by 0.006 dB of compression at 4 dBm at typical, code 63 (1.0204 against 1.0148 dB), and a trapezoid sum on the raw points differed by up to 0.05 dB at slow_cold. A point that close to 1 dB can fall on one side of the bracket in the deck and on the other in the post script, which then finds a wider bracket than the deck meant.

The deck now fits a sine, a cosine, an offset and a drift to the raw points from 0.3 ns on, the same four terms as `rfmeasure.tone_amplitude`. The basis is made orthogonal first (offset, drift, sine, then cosine), so each coefficient is a single projection that ngspice's vector functions can compute. The two estimates then agree within 1e-4 dB, which is also the resolution of the gain that the deck carries between transients as a six-digit control variable.
