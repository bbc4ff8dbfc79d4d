# Model reader: text after the value

The parameter file was read twice: by `fencephase_model` in SystemVerilog, which the logic bench and chip-level benches use, and by a Python reader in `model/fit_params.py` that only the tests called. The tests exercised the Python reader, which rejected a line with extra text, while the model's `$sscanf(line, "%s %f")` took the first number and ignored the rest. A line such as `gain 3.0 2.975e+00` was read as a gain of 3.0 without a word.

Found when the parameter-file tests were moved onto the model itself (`tests/test_model_fit.py`, running `tb/fencephase_model_sweep_tb.sv` in Icarus through the model bench's own `run_model`): the garbled case was accepted.

Fix: the model now reads a third token and stops with `$fatal` unless it is absent or starts with `#`. The Python reader is gone, so the tests hold the reader that is used. The committed `model/typical.params` reads as before (logic bench run by hand, 0 failures; Icarus sweep of the file with and without its comments gives the same phases).
