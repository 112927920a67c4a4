# d_cosim model that never advanced

## Failure

The model compiled by `ngspice vlnggen -- --timing` loaded in d_cosim without a message, but its output code
stayed at 0 for the whole run: vneg read 0 V over 100 us with en high. The same source built by Verilator as
a plain executable started up as expected, and so did the shared library when a small C program called its
Cosim_setup and step functions directly.

## Cause

The installed shim, /usr/local/share/ngspice/scripts/src/verilator_shim.cpp, makes its VerilatedContext in
a `std::unique_ptr` local to Cosim_setup, so the context is freed as setup returns. Every step then reads the
time precision and sets the time through freed memory. Under ngspice that memory is reused, the target
time comes out wrong and the model never leaves time zero; in the small test program the memory happened to
survive.

## Fix

The model bench copies the installed shim into its build folder, allocates the context for the life of the
run (the one line changed), and puts that folder first in ngspice's sourcepath for vlnggen
(maiwell/model.py, `shim`). The bench stops with a message if the installed shim frees its context in any
other way, so a changed shim is seen rather than silently used. With the kept context the model started up
from ground in 60 us at tt, as the Verilator executable did.
