.subckt core vdd vss vref en test_open tap vneg
xota vdd vss tap vss ctl ota
xdivider vref tap vneg vss divider
xshunt vdd vss ctl test_open en vneg shunt
xclamp vdd vss en vneg clamp
.ends core
