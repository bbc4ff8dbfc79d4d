# power2 bench cost of the free-running clock

The first power2 deck ran the 20 ns clock from reset release to the end, as the single stage's power bench does. With both stages and fencephase2_ctrl it took 444 s at typical for 2.8 us, and 708 s for the 4 us of the single stage's timing, about seven times the cost of an unclocked microsecond of the same circuit in the step2 transient. KLU did not help here, and a trial with `klu rshunt=1e12` was stopped after 8 minutes of CPU.

The clock now runs only from 1.785 to 2.045 us, around the P = 0 window and the load of P = 126, and from 2.585 us to the end, around the P = 126 window. The gate switches halfway through a low phase of the clock, so no edge is cut short. At typical the run took 268 s of CPU, and the total power (0.2363 mW) and the controller's share (19.57 uW) agreed with the free-running deck within 0.01 uW. Each window still averages 10 clock periods with one load and one update in it.
