# Clock driver boost phase locked out on one side

## Failure

At ss_cold the driver settled into a state where qa pulsed every period and qb never rose. The state depended on how the clocks met the release of en, and it did not recover.

## Cause

A main phase falls only after its boost phase is low. When the boost phase never rose, its low signal is already high at the clock edge, so that side turns off one boost path delay sooner than the other. Its main phase is then high for a shorter time, its boost phase has even less room and stays off. The handshake is positive feedback on the boost window.

## Fix

Each side now also waits for request_late, three inverters after its own request that copy the pull-ups of the boost path at a smaller scale. The off delay is then about the same whether or not the boost phase fired, and both sides stay symmetric. At ss_cold both boost phases now pulse in the settled state (see clkdrv-ss-cold-boost-window). The replica also lengthens the state in which both requests are off, and if en is released inside it the phase that should stay high dips before it recovers (to 1.45 V for about 0.4 ns in the tt bench). The first full edge is still a falling one and the phases never overlap.
