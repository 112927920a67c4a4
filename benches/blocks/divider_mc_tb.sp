divider ratio over mismatch seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../spice/divider.spice
.temp 27

vref vref 0 1.0
vneg vneg 0 -6
xdivider vref tap vneg 0 divider

.control
set num_threads=1
let seeds = 40
let ratios = vector(seeds)
let k = 0
while k < seeds
  setseed $&k
  reset
  op
  let ratios[k] = (v(vref) - v(tap))/(v(tap) - v(vneg))
  let k = k + 1
end
let mean = mean(ratios)
let sigma_percent = 100*sqrt(mean((ratios - mean)^2))/mean
print mean sigma_percent
.endc
.end
