* every block of maiwell, for decks run by hand; the sign-off replaces the leaf blocks with its own copies
.include ../../spice/clkdrv.spice
.include ../../spice/pump_stage.spice
.include ../../spice/pump_stage_hv.spice
.include ../../spice/pump_reset.spice
.include ../../spice/ota.spice
.include ../../spice/divider.spice
.include ../../spice/shunt.spice
.include ../../spice/clamp.spice
.include ../../spice/tapsw.spice
.include ../../spice/pump.spice
.include ../../spice/core.spice
.include ../../spice/maiwell.spice
