# Pump well diodes at drawn area

## Failure

With every pump well diode entered at its drawn size (area 30 to 50 um2) the pump bench at tt held -9.56 V at 200 uA and -7.70 V at 400 uA, a Thevenin voltage of about 11.4 V against the 10.8 V that six stages at 1.8 V can reach. The disabled bench showed the same error more plainly. With the clocks at rest and every node tied to its l, l3 fell from -3.0 V to -3.93 V within 1 us while both of its neighbours and both ends of the ladder rose, so about 22 uA was leaving l3 through no device. The stage steps also spread along the chain (1.76 V in stage 1, 1.31 V in stage 6 at tt, 200 uA).

## Cause

This is the round-off error of the pw2dn model described in core-well-diode-numerics. The pump has 24 such diodes on nodes that sit several volts under vss and move at every clock edge, so the false currents add up to tens of microamperes and act as an extra pump.

## Fix

Every pump well diode is entered at area=1 and perim=4, as in the shunt and clamp. The same tt bench then gives -7.57 V at 200 uA and -5.97 V at 400 uA, the stage steps are even along the chain (1.19 to 1.36 V), and the disabled ladder discharges monotonically. Figures before this change, including those in pump-stage-step-spread, should not be compared with later ones. All figures are from the schematic (benches/blocks/pump_tb.sp and pump_disable_tb.sp).

A token area of 1 still slows every deck and stalls the time step when the pump starts from ground
(core-well-diode-numerics), so every pw2dn diode is now entered at area=1e-6 and perim=1e-3.
