# vlnggen library named ".so"

## Failure

`ngspice vlnggen -- --timing model/maiwell.sv` compiled without an error but wrote the library as a hidden
file `.so` and its objects to `_obj_dir`, so d_cosim found no maiwell.so.

## Cause

vlnggen takes the library's name from the first argument ending in `.v`. A `.sv` source matches none, and
the name is left empty.

## Fix

The bench compiles a link named maiwell.v that points to model/maiwell.sv, which gives maiwell.so and
maiwell_obj_dir. Verilator reads it as SystemVerilog all the same, since its default language does not
follow the file's extension. The bench also checks that maiwell.so exists after the compile, because
vlnggen ends with exit status 0 after a failed Verilator run.
