# Parameter names in an Icarus case statement

The model first read its parameter file with a `case` on the name string. Icarus 13 compiled it but compared the string against each label as a zero-width vector, so every line fell through to the default and vvp printed width-mismatch errors. Unpacked array parameters, the next try for a table of names, are not supported by Icarus either.

The model now stores each line's name and value in two arrays and looks each parameter up by name with `param("gm1")`, which stops with the missing name. The parameter tests cover a missing and a garbled line. Runs: `tclsh tests/test_model.tcl`.
