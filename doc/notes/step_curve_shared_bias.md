# Step bench's curve copy shared the bias of the shifter under test

The step bench used to carry a second fencephase, set by bench sources, through its whole 23 us transient to give the phase-versus-voltage curve, because the controller's outputs cannot be forced to a code in an operating point. That copy cost about two thirds of the bench's run time (5 min 7 s at typical against 1 min 39 s for the transient alone, one core). It also hung on the same IBIAS node as the shifter under test, so the one 10 uA kit mirror of the bench fed both buffers, and both DAC strings drew their current through the same 100 ohm reference resistors.

The bench is now a command (`benches/step_bench.py`) that runs two decks behind the corner's header: `benches/step_curve.sp` sets the 64 codes on a shifter of its own with its own IBIAS mirror, and `benches/step_tran.sp` holds the supply ramp and the controller acting. Each buffer now gets its full 10 uA. At typical on the extracted core, the old bench gave 0.405 / 0.663 us of rise and fall settling and 95.19 deg of span, and the new one 0.385 / 0.655 us and 95.32 deg, in 1 min 30 s.
