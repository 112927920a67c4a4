# Model ota with its pole alone

## Failure

The first model ota had gain, offset, one pole, slew and its clamp, as the ota's DC sweep and AC run give
them. With the tt parameters of the model bench it started up from ground to -6.88 V, rang between -5.4 and
-6.6 V for 100 us, and still drifted 5 mV in the last 20 us of a 300 us run. vneg also sat at ground for the
first 20 us: ctl starts at ground and rose at the slew rate alone, so the shunt held its driver limit.

## Cause

The ota's nulling resistor puts a zero at about 11 kHz (the AC run of the core in place: 23 kHz gain-bandwidth,
flat at about 2 above the zero, the next pole near 400 kHz). With the pole alone the loop of the model, ota
into shunt into 2 nF and the pump's resistance, has two integrators and crosses at 35 kHz with 13 degrees of
margin; with the zero it crosses at 114 kHz with 89 degrees, near the 82 to 85 degrees of the stability bench.

## Fix

The ota's AC run is fitted as one pole and one zero (maiwell/extraction.py, ota_response), and the model's
output is the Miller state plus the first stage's rate over the zero's time constant, which is the drop of
the first stage's current over the nulling resistor. The same term lifts ctl off ground at once when the
ota is slewing, so the shunt lets go as soon as en rises. The model's shunt also conducts only while vneg is
under vss, since the linear shunt would otherwise lift vneg over ground at start-up.
