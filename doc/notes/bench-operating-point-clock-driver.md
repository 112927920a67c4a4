# Operating point with the clock driver

## Failure

The stability bench at tt failed its 100 uA case with "the loop gain is below 1 at the lowest frequency"
(schematic, the 100 MHz clock driver). Its operating point had failed gmin and source stepping and fallen back
on ngspice's transient operating point, which left vneg near -3.1 V. The clock driver's latches and RC waits
have no single DC solution, and the pump's equivalent ignores the phases anyway.

## Fix

Every operating point with the pump as its equivalent now replaces the clock driver with 1 Mohm loads on
its four outputs (`clkdrv_idle`). The loop gain then gave 69 to 84 degrees at tt. The clock driver's and the
phases' start levels in a transient come from the pump fit's end state, a whole number of periods from its
start, and never from such an operating point.
