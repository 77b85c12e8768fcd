# Concurrent layout builds

## What was seen

In the CI run of the model's commit, the planted fault `ota_cascode_bias`
was not caught: its build, `make layout` in signoff's copy of the project,
stopped in the kit's PCell library with `FileNotFoundError:
/tmp/via_stack_code_pre.py`. The fault `enhancer_crossed_injection` was
building its own layout at the same moment.

## Cause

The kit's PCell library writes each preprocessed PCell module to a fixed name
in the system temp folder, loads it and deletes it. Two builds at once
delete each other's files. signoff builds the faults in parallel, and the
first two faults that rebuilt the layout never happened to overlap before.

## Fix

`layout/alp_ota.py` points Python's temp folder at a folder of its own before
it imports the library and removes it at exit. Four builds started at once
all passed, and the layout they write is the same as before (KLayout's
LayoutDiff finds no difference).
