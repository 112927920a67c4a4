ota input offset over mismatch seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../spice/ota.spice
.include ../../spice/shunt.spice
.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}
vneg vneg 0 -6
vopen open 0 0

* servo holds out at 0.7 V, so inp reads the input offset
xota vdd 0 inp 0 out ota
xshunt vdd 0 out open vdd vneg shunt
vtarget target 0 0.7
eservo inp 0 target out 1000

.control
set num_threads=1
let seeds = 30
let offsets = vector(seeds)
let k = 0
while k < seeds
  setseed $&k
  reset
  op
  let offsets[k] = v(inp)
  let k = k + 1
end
let mean = mean(offsets)
let sigma = sqrt(mean((offsets - mean)^2))
print offsets
print mean sigma
.endc
.end
