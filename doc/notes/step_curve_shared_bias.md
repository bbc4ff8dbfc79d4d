# Step bench's curve copy shared the bias of the shifter under test

The step bench used to carry a second fencephase, set by bench sources, through its whole 23 us transient to give the phase-versus-voltage curve, because the controller's outputs cannot be forced to a code in an operating point. That copy cost about two thirds of the bench's run time (5 min 7 s at typical against 1 min 39 s for the transient alone, one core). It also hung on the same IBIAS node as the shifter under test, so the one 10 uA kit mirror of the bench fed both buffers, and both DAC strings drew their current through the same 100 ohm reference resistors.

The bench is now a command (`benches/step_bench.py`) that runs two decks behind the corner's header: `benches/step_curve.sp` sets the 64 codes on a shifter of its own with its own IBIAS mirror, and `benches/step_tran.sp` holds the supply ramp and the controller acting. Each buffer now gets its full 10 uA, which settles slightly faster and moves the span by about 0.1 deg. Both benches were run on the same tree (drawn DAC, common-centroid buffer), extracted core, with `signoff sim ... step`, while other simulations shared the machine:

| Corner | Bench | Settling rise / fall (us) | Span (deg) | Wall time |
|---|---|---|---|---|
| typical | old | 0.405 / 0.663 | 95.25 | 12 min 20 s |
| typical | new | 0.385 / 0.655 | 95.32 | 2 min 33 s |
| slow_cold | old | 0.456 / 1.130 | 96.10 | 15 min 53 s |
| slow_cold | new | 0.446 / 1.119 | 96.20 | 3 min 52 s |
