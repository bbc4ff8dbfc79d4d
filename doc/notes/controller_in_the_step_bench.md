# Controller in the step bench

The step bench first ran the controller's gate netlist in Icarus through ngspice's `d_cosim` model. The bench needs an operating point and an S-parameter run for each of the 64 codes before its transient, and Icarus refused to start a second time in the same ngspice process ("This VVP simulation has already run and can not be reused"). Every analysis after the first then ran with the controller missing.

The Yosys gate netlist is now written as a SPICE subcircuit of the kit's standard cells (`flow/gates_to_spice.py`, `make ctrl_spice`) and simulated at transistor level on the shared rail. The clock runs in bursts of three edges around each load and update, which cut the transient at typical from over 20 minutes, still unfinished when it was stopped, to under two minutes.
