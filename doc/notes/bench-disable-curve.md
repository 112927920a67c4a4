# Disable transient curve

## Route

The disabled bench's post deletes its raw file, and the sign-off's files stay as they are. `make disable-curve`
runs `signoff sim signoff/maiwell.toml disabled --corner tt --samples 0 --out build/disable-runs/tt`, then
maiwell/disable.py runs ngspice once more on the deck that run left (run.sp: the extracted core with the other
blocks on schematic, the sign-off's header and options) as curve.sp, saving only vneg and en. The second run's
vout_dis and vout_min must match the sign-off's log to 1 uV, or no plot is drawn. The script then draws
doc/plots/disable_tt.png. A run folder that already holds the sign-off's log is not simulated again. signoff sim
exits 1 while the pending rows forward_disabled and stress_disabled miss at tt (0.50 V and 1.05 of rating), so
the target takes the run's log as the test of the run.

A block-deck copy of benches/disabled.sp through maiwell/blocks.py would cost one run instead of two, but it
would simulate the schematic core under the block decks' options, which is not what the row reads. The second
run saves two vectors instead of every device terminal and costs a little less than the first. A whole `make
disable-curve` from an empty run folder took 415 CPU s on an idle machine: 220 s of transient in the sign-off's
run and 178 s in the second. Beside other runs the two took up to 481 and 271 CPU s.

## Results

Extracted core, other blocks on schematic, tt. The deck starts with vneg at -6.0 V from build/pump_start.ic. By
the time en falls through half its level at 0.305 us, vneg has relaxed to -5.67 V. The deck holds one disable
and three load cases in sequence: no load until 3.9 us, then 100 uA forced into vneg until 4.4 us, then 100 uA
out of it until 4.9 us.

| Load case | Within 20 mV of ground for good | Furthest from ground in the case | At the case's end |
|---|---|---|---|
| none, 0.305 to 3.9 us | 3.53 us after en falls (3.83 us) | -5.67 V | -10.5 mV |
| +100 uA, 3.91 to 4.4 us | never leaves the band | -9.3 mV | +4.7 mV |
| -100 uA, 4.41 to 4.9 us | never leaves the band | +4.2 mV | -2.8 mV |

vneg enters the band only 70 ns before the first forced load. The forced loads come after the no-load lift has
ended, so the deck does not show a disable under load.
