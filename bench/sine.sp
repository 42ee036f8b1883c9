JARF sine: 64-sample coherent record at 193.75 MHz on the whole circuit
* full scale, 0.8 Vpp differential at 1.1 V common mode
VSINP inp_src 0 sin(1.1 0.2 193.75meg)
VSINN inn_src 0 sin(1.1 -0.2 193.75meg)
.include bench/encoder_cosim.sp
.include bench/adc_harness.sp

* converter
XDUT vdd 0 vip vin refp refn ibias clk duty0 duty1 duty2 delay0 delay1 delay2
+ rst_n d0 d1 d2 d3 dclk jarf_adc

.options method=gear reltol=1e-3 klu
.save v(clk) v(dclk) v(q0) v(q1) v(q2) v(q3)
* hold nodes and stage-2 outputs, for the model's agreement
.save v(xdut.xcore.xthp.h) v(xdut.xcore.xthn.h) v(xdut.xcore.clke) v(xdut.xcore.op1) v(xdut.xcore.on1) v(xdut.xcore.op2) v(xdut.xcore.on2) v(xdut.xcore.op3) v(xdut.xcore.on3) v(xdut.xcore.op4) v(xdut.xcore.on4) v(xdut.xcore.op5) v(xdut.xcore.on5) v(xdut.xcore.op6) v(xdut.xcore.on6) v(xdut.xcore.op7) v(xdut.xcore.on7) v(xdut.xcore.op8) v(xdut.xcore.on8) v(xdut.xcore.op9) v(xdut.xcore.on9) v(xdut.xcore.op10) v(xdut.xcore.on10) v(xdut.xcore.op11) v(xdut.xcore.on11) v(xdut.xcore.op12) v(xdut.xcore.on12) v(xdut.xcore.op13) v(xdut.xcore.on13) v(xdut.xcore.op14) v(xdut.xcore.on14) v(xdut.xcore.op15) v(xdut.xcore.on15)

.control
tran 20p 178.5n
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(dclk) v(q0) v(q1) v(q2) v(q3)
wrdata sine_stage2.txt v(clk) v(xdut.xcore.xthp.h) v(xdut.xcore.xthn.h) v(xdut.xcore.clke) v(xdut.xcore.op1) v(xdut.xcore.on1) v(xdut.xcore.op2) v(xdut.xcore.on2) v(xdut.xcore.op3) v(xdut.xcore.on3) v(xdut.xcore.op4) v(xdut.xcore.on4) v(xdut.xcore.op5) v(xdut.xcore.on5) v(xdut.xcore.op6) v(xdut.xcore.on6) v(xdut.xcore.op7) v(xdut.xcore.on7) v(xdut.xcore.op8) v(xdut.xcore.on8) v(xdut.xcore.op9) v(xdut.xcore.on9) v(xdut.xcore.op10) v(xdut.xcore.on10) v(xdut.xcore.op11) v(xdut.xcore.on11) v(xdut.xcore.op12) v(xdut.xcore.on12) v(xdut.xcore.op13) v(xdut.xcore.on13) v(xdut.xcore.op14) v(xdut.xcore.on14) v(xdut.xcore.op15) v(xdut.xcore.on15)
.endc
.end
