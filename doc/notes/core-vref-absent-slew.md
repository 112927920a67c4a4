# Output with vref held off

## Failure

With vref held at 0 V from the start the loop must hold vneg at ground, so the shunt sinks the whole pump
current. In the enable deck at tt (schematic, second run, vref never arrives) vneg fell to -0.78 V by 3 us
and the tap to -0.12 V, against the own row's -0.7 V. At ff_hot the same run gave -0.20 V.

## Cause

The ota output starts at its windup clamp, about one driver threshold under the driver's source, where the
shunt draws only its minimum current. With the tap below ground the output slews down at the first stage's
output current over the Miller capacitor, about 70 mV/us at tt, and the shunt gate does not pass 0.21 V
over vss within the run. The pump meanwhile pulls vneg down at about 0.3 V/us.

## Attempts

A deck of the core alone with the pump as its tt budget (10.0 V behind 11 kohm), en and the pump switched on
at 20 ns, vref at 0 V and 100 uA, gave the lowest vneg of each variant (schematic, run once each):

| Variant | Lowest vneg, tt (V) | Phase margin with the tester, tt / ff_hot (deg) | Decision |
|---|---|---|---|
| as built | -1.24 | 67.7 / 61.8 | |
| Miller capacitor 7 to 5 pF | -1.14 | not run | rejected, too little |
| output side at a fifth of the pair current | -0.48 (-0.44 ss_cold, -0.41 ff_hot) | 40.7 / 32.0 | rejected, the crossover doubles |
| the same with 40 kohm of degeneration in each pair source | -0.56 (-0.64 ss_cold, -0.41 ff_hot) | 61.8 / 56.3 | adopted |

The degeneration halves the pair's transconductance, so the doubled output current slews twice as fast at
about the old crossover. The margins in core_tb stay at 56 degrees or more at every corner, and the offset
sigma of ota_mc_tb is 1.13 mV (1.16 mV before).
