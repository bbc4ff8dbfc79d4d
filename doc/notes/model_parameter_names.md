# Model parameter names and Icarus string case

The first cut of the parameter reader in `model/fencephase_model.sv` matched each name from the parameter file with a `case` statement on a `string`. Icarus Verilog 13 compiles that case without a warning but compares the string as a zero-width vector, so every name matched the first items and the reader stopped on "vrefh given twice".

The reader now looks each name up in an array of names with `==`, which Icarus compares correctly. It fails on an unknown, repeated or garbled name and lists every name missing from the file. Avoid `case` on strings in any code that Icarus runs.
