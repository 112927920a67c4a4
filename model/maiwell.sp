maiwell model through d_cosim: every node at ground, en rising, vneg read back as a 1 mV code
.param enable_time=20n stop_time=400u load_on=0 load_width=1

* en and the sensor's load into the model
ven en 0 pwl(0 0 {enable_time} 0 {enable_time + 10n} 1)
vload load 0 pulse(0 1 {load_on} 10n 10n {load_width} 1)
acontrol [en load] [control1 control0] control_input
.model control_input adc_bridge(in_low=0.5 in_high=0.5)

* the model, compiled by vlnggen into maiwell.so beside this deck
amodel [control1 control0] [code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] maiwell
.model maiwell d_cosim simulation="./maiwell.so"

* code to volts, bit 15 the sign
acode [code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] [bit15 bit14 bit13 bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] code_output
.model code_output dac_bridge(out_low=0 out_high=1)
bvneg vneg 0 v = 1m * (-32768*v(bit15) + 16384*v(bit14) + 8192*v(bit13) + 4096*v(bit12) + 2048*v(bit11) + 1024*v(bit10) + 512*v(bit9) + 256*v(bit8) + 128*v(bit7) + 64*v(bit6) + 32*v(bit5) + 16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + 1*v(bit0))

.tran 10n {stop_time} 0 10n
.control
set num_threads=1
run
write maiwell.raw v(vneg)
.endc
.end
