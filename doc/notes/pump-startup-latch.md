# Pump start-up latch

## Failure

Enabled from every node at ground with 100 uA on 20 pF (tt), the pump did not start. After 1 us vneg sat at +1.14 V, l1 at -1.48 V and l2 at -0.67 V, above l1. The low-side switches of a stage are gated by the opposite pumping node, whose high level is close to h, so they conduct only while h - l exceeds about a threshold less twice the transfer step. During the first cycles every stage's high side dumps charge into the l node above it. Once l2 rose past l1 the stage 2 low side could no longer drain l2, stage 3 kept charging it, and the stage stayed dead with its gate boost never starting (a never rose above h - Vth). The same state appeared in a fit run at tt that started at -8 V with 200 uA. Without load the pump did start (vneg at -2.48 V after 1 us and still falling), but l2 rose above l1 and l5 above l4 on the way, with junctions forward-biased by up to 0.78 V and a boosted gate overstressed (see the note on boosted gates ratcheting up).

## Present state

Not fixed. The 3 Mohm ladder is too weak to hold the stage order against the pumped charge. A remedy needs a path that keeps each l below its h at start-up, for example a stronger ladder while en has just risen, or a start-up device per stage from l to h that conducts only while h - l is below a threshold.
