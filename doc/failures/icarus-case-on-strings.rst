String case items under Icarus
==============================

The first run of the real-number model stopped while it read its parameter
file. vvp printed ``%cmp/u operand width mismatch`` for every line, and the
model then reported that the file lacked all of its parameters
(run_model.py on tests/cases/model_params_nominal.txt, noise off, the eight
code-centre inputs).

Cause
-----

The parameter reader matched each name with a case statement on a string
variable whose items were string literals. Icarus 13.0 compiles such a
statement into a comparison of vectors of unequal width, which never
matches.

Fix
---

A function compares the name with each literal through ``==``, which Icarus
handles for strings, and returns the parameter's index. tests/test_model.py
runs the model on the nominal set and on sets with a parameter left out or
garbled, so a reader that drops names fails it.
