# Output with vref held off

## Failure

With vref held at 0 V from the start the loop must hold vneg at ground, so the shunt sinks the whole pump
current. In the enable deck at tt (schematic, second run, vref never arrives) vneg fell to -0.83 V by 3 us
and the tap to -0.125 V, against the own row's -0.7 V. At ff_hot the same run gave -0.215 V.

## Cause

The ota output starts at its windup clamp, about one driver threshold under the driver's source, where the
shunt draws only its minimum current. With the tap below ground the output slews down at the Miller
capacitor's rate, about 70 mV/us at tt (0.85 V to 0.64 V in 3 us), and the shunt gate does not pass 0.21 V
over vss within the run. The pump meanwhile pulls vneg down at about 0.3 V/us.

## State

Not fixed in this revision. A faster route from a negative tap to the shunt gate (a larger slew current
while the output sits at the clamp) is the obvious remedy, but it must keep the ota's 8 uA budget and the
loop's margins.
