# High-side switch overdrive

## Failure

A gate precharged to h - Vth and lifted by a boost of about 0.85 VDD gives the high-side switch a gate-source voltage of 0.85 VDD - Vth. With the kit's thresholds (about 0.63 V for a wide nfet_01v8 at tt and 0.70 V at ss_cold, extracted at 0.5 uA/um) this is 0.75 to 0.83 V at tt, measured in the pump bench, which leaves almost no overdrive. The high-side well also rests 0.5 to 0.9 V under h, which raises the threshold further in stages 4 to 6.

The high side then does not finish its transfer inside the boost window. At tt with 300 uA, a is still 0.1 to 0.2 V above h at the end of the high phase in stages 1 to 5 and 0.6 V above in stage 6, whose step falls to 0.5 to 0.6 V against 1.3 to 1.4 V in stages 1 to 3. Above about 450 uA at tt the stages collapse in turn and vneg rises towards ground.

Doubling the switch width to 24 um did not move vneg at 400 uA (-6.22 V against -6.25 V). Tying the high-side well to h during the boost made it worse (-5.94 V). A diode-connected precharge from a to ga was much worse (-5.18 V), because it recharges ga after the boost falls and the switch then conducts back while a drops.

## Present state

The high-side switch and the gate reset are nfet_01v8_lvt. The output resistance, the Thevenin voltage and the current at -6.0 V miss their targets (see the pump bench figures). A gate drive referred to a node above h, such as the previous stage's h through a 5 V reset device, would remove the threshold loss but needs a port that pump_stage does not have, so it is an architecture change.
