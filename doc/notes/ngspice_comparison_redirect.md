# ngspice comparison read as a redirect

The first cut of `benches/ctrl_cosim_check.sp` turned each CODE bit into a logic value with `let n = (bit0 > half) + ...`. ngspice took the `>` in the control section as an output redirect, printed "ambiguous output redirect", left `n` undefined and still exited with status 0, so every `code_after_update` line came out empty.

The deck now uses the `gt` operator. The `cosim_check` make target fails on any line that starts with `Error` and on fewer than seven numeric `code_after_update` lines, so a broken read-back can't pass as a silent run.
