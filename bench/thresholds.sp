* thresholds: DC and clocked comparator thresholds at the hold nodes

* supply, bias and references
vsup vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias vbn vbp vdd 0 bias
vrefp refp0 0 1.3
vrefn refn0 0 0.9
rrefp refp0 refp 50
rrefn refn0 refn 50

* hold nodes at 1.1 V common mode, differential v(dm) from the sweep and staircase source
ehp hp0 0 vol='1.1 + 0.5*v(dm)'
ehn hn0 0 vol='1.1 - 0.5*v(dm)'
rhp hp0 hp 50
rhn hn0 hn 50

* The staircase visits 9 levels around each DC threshold, one clock each, at 0, 1.25, 3.5, 7.5
* and 12.5 mV either side. The fine steps near the DC value resolve the nominal clocked thresholds
* to 0.6 mV, and the coarse ones bracket a slice offset of 5 sigma (2.5 mV at the input). The
* thresholds tk are set from the DC sweep by alterparam before the transient runs.
.param t1=-0.350 t2=-0.300 t3=-0.250 t4=-0.200 t5=-0.150 t6=-0.100 t7=-0.050 t8=0.000 t9=0.050 t10=0.100 t11=0.150 t12=0.200 t13=0.250 t14=0.300 t15=0.350
vdm dm 0 pwl(
+ 0 {t1-0.0125} 3.78n {t1-0.0125} 3.80n {t1-0.0075} 6.28n {t1-0.0075} 6.30n {t1-0.0035} 8.78n {t1-0.0035}
+ 8.80n {t1-0.00125} 11.28n {t1-0.00125} 11.30n {t1} 13.78n {t1} 13.80n {t1+0.00125} 16.28n {t1+0.00125}
+ 16.30n {t1+0.0035} 18.78n {t1+0.0035} 18.80n {t1+0.0075} 21.28n {t1+0.0075} 21.30n {t1+0.0125} 23.78n {t1+0.0125}
+ 23.80n {t2-0.0125} 26.28n {t2-0.0125} 26.30n {t2-0.0075} 28.78n {t2-0.0075} 28.80n {t2-0.0035} 31.28n {t2-0.0035}
+ 31.30n {t2-0.00125} 33.78n {t2-0.00125} 33.80n {t2} 36.28n {t2} 36.30n {t2+0.00125} 38.78n {t2+0.00125}
+ 38.80n {t2+0.0035} 41.28n {t2+0.0035} 41.30n {t2+0.0075} 43.78n {t2+0.0075} 43.80n {t2+0.0125} 46.28n {t2+0.0125}
+ 46.30n {t3-0.0125} 48.78n {t3-0.0125} 48.80n {t3-0.0075} 51.28n {t3-0.0075} 51.30n {t3-0.0035} 53.78n {t3-0.0035}
+ 53.80n {t3-0.00125} 56.28n {t3-0.00125} 56.30n {t3} 58.78n {t3} 58.80n {t3+0.00125} 61.28n {t3+0.00125}
+ 61.30n {t3+0.0035} 63.78n {t3+0.0035} 63.80n {t3+0.0075} 66.28n {t3+0.0075} 66.30n {t3+0.0125} 68.78n {t3+0.0125}
+ 68.80n {t4-0.0125} 71.28n {t4-0.0125} 71.30n {t4-0.0075} 73.78n {t4-0.0075} 73.80n {t4-0.0035} 76.28n {t4-0.0035}
+ 76.30n {t4-0.00125} 78.78n {t4-0.00125} 78.80n {t4} 81.28n {t4} 81.30n {t4+0.00125} 83.78n {t4+0.00125}
+ 83.80n {t4+0.0035} 86.28n {t4+0.0035} 86.30n {t4+0.0075} 88.78n {t4+0.0075} 88.80n {t4+0.0125} 91.28n {t4+0.0125}
+ 91.30n {t5-0.0125} 93.78n {t5-0.0125} 93.80n {t5-0.0075} 96.28n {t5-0.0075} 96.30n {t5-0.0035} 98.78n {t5-0.0035}
+ 98.80n {t5-0.00125} 101.28n {t5-0.00125} 101.30n {t5} 103.78n {t5} 103.80n {t5+0.00125} 106.28n {t5+0.00125}
+ 106.30n {t5+0.0035} 108.78n {t5+0.0035} 108.80n {t5+0.0075} 111.28n {t5+0.0075} 111.30n {t5+0.0125} 113.78n {t5+0.0125}
+ 113.80n {t6-0.0125} 116.28n {t6-0.0125} 116.30n {t6-0.0075} 118.78n {t6-0.0075} 118.80n {t6-0.0035} 121.28n {t6-0.0035}
+ 121.30n {t6-0.00125} 123.78n {t6-0.00125} 123.80n {t6} 126.28n {t6} 126.30n {t6+0.00125} 128.78n {t6+0.00125}
+ 128.80n {t6+0.0035} 131.28n {t6+0.0035} 131.30n {t6+0.0075} 133.78n {t6+0.0075} 133.80n {t6+0.0125} 136.28n {t6+0.0125}
+ 136.30n {t7-0.0125} 138.78n {t7-0.0125} 138.80n {t7-0.0075} 141.28n {t7-0.0075} 141.30n {t7-0.0035} 143.78n {t7-0.0035}
+ 143.80n {t7-0.00125} 146.28n {t7-0.00125} 146.30n {t7} 148.78n {t7} 148.80n {t7+0.00125} 151.28n {t7+0.00125}
+ 151.30n {t7+0.0035} 153.78n {t7+0.0035} 153.80n {t7+0.0075} 156.28n {t7+0.0075} 156.30n {t7+0.0125} 158.78n {t7+0.0125}
+ 158.80n {t8-0.0125} 161.28n {t8-0.0125} 161.30n {t8-0.0075} 163.78n {t8-0.0075} 163.80n {t8-0.0035} 166.28n {t8-0.0035}
+ 166.30n {t8-0.00125} 168.78n {t8-0.00125} 168.80n {t8} 171.28n {t8} 171.30n {t8+0.00125} 173.78n {t8+0.00125}
+ 173.80n {t8+0.0035} 176.28n {t8+0.0035} 176.30n {t8+0.0075} 178.78n {t8+0.0075} 178.80n {t8+0.0125} 181.28n {t8+0.0125}
+ 181.30n {t9-0.0125} 183.78n {t9-0.0125} 183.80n {t9-0.0075} 186.28n {t9-0.0075} 186.30n {t9-0.0035} 188.78n {t9-0.0035}
+ 188.80n {t9-0.00125} 191.28n {t9-0.00125} 191.30n {t9} 193.78n {t9} 193.80n {t9+0.00125} 196.28n {t9+0.00125}
+ 196.30n {t9+0.0035} 198.78n {t9+0.0035} 198.80n {t9+0.0075} 201.28n {t9+0.0075} 201.30n {t9+0.0125} 203.78n {t9+0.0125}
+ 203.80n {t10-0.0125} 206.28n {t10-0.0125} 206.30n {t10-0.0075} 208.78n {t10-0.0075} 208.80n {t10-0.0035} 211.28n {t10-0.0035}
+ 211.30n {t10-0.00125} 213.78n {t10-0.00125} 213.80n {t10} 216.28n {t10} 216.30n {t10+0.00125} 218.78n {t10+0.00125}
+ 218.80n {t10+0.0035} 221.28n {t10+0.0035} 221.30n {t10+0.0075} 223.78n {t10+0.0075} 223.80n {t10+0.0125} 226.28n {t10+0.0125}
+ 226.30n {t11-0.0125} 228.78n {t11-0.0125} 228.80n {t11-0.0075} 231.28n {t11-0.0075} 231.30n {t11-0.0035} 233.78n {t11-0.0035}
+ 233.80n {t11-0.00125} 236.28n {t11-0.00125} 236.30n {t11} 238.78n {t11} 238.80n {t11+0.00125} 241.28n {t11+0.00125}
+ 241.30n {t11+0.0035} 243.78n {t11+0.0035} 243.80n {t11+0.0075} 246.28n {t11+0.0075} 246.30n {t11+0.0125} 248.78n {t11+0.0125}
+ 248.80n {t12-0.0125} 251.28n {t12-0.0125} 251.30n {t12-0.0075} 253.78n {t12-0.0075} 253.80n {t12-0.0035} 256.28n {t12-0.0035}
+ 256.30n {t12-0.00125} 258.78n {t12-0.00125} 258.80n {t12} 261.28n {t12} 261.30n {t12+0.00125} 263.78n {t12+0.00125}
+ 263.80n {t12+0.0035} 266.28n {t12+0.0035} 266.30n {t12+0.0075} 268.78n {t12+0.0075} 268.80n {t12+0.0125} 271.28n {t12+0.0125}
+ 271.30n {t13-0.0125} 273.78n {t13-0.0125} 273.80n {t13-0.0075} 276.28n {t13-0.0075} 276.30n {t13-0.0035} 278.78n {t13-0.0035}
+ 278.80n {t13-0.00125} 281.28n {t13-0.00125} 281.30n {t13} 283.78n {t13} 283.80n {t13+0.00125} 286.28n {t13+0.00125}
+ 286.30n {t13+0.0035} 288.78n {t13+0.0035} 288.80n {t13+0.0075} 291.28n {t13+0.0075} 291.30n {t13+0.0125} 293.78n {t13+0.0125}
+ 293.80n {t14-0.0125} 296.28n {t14-0.0125} 296.30n {t14-0.0075} 298.78n {t14-0.0075} 298.80n {t14-0.0035} 301.28n {t14-0.0035}
+ 301.30n {t14-0.00125} 303.78n {t14-0.00125} 303.80n {t14} 306.28n {t14} 306.30n {t14+0.00125} 308.78n {t14+0.00125}
+ 308.80n {t14+0.0035} 311.28n {t14+0.0035} 311.30n {t14+0.0075} 313.78n {t14+0.0075} 313.80n {t14+0.0125} 316.28n {t14+0.0125}
+ 316.30n {t15-0.0125} 318.78n {t15-0.0125} 318.80n {t15-0.0075} 321.28n {t15-0.0075} 321.30n {t15-0.0035} 323.78n {t15-0.0035}
+ 323.80n {t15-0.00125} 326.28n {t15-0.00125} 326.30n {t15} 328.78n {t15} 328.80n {t15+0.00125} 331.28n {t15+0.00125}
+ 331.30n {t15+0.0035} 333.78n {t15+0.0035} 333.80n {t15+0.0075} 336.28n {t15+0.0075} 336.30n {t15+0.0125} 338.78n {t15+0.0125}
+ )

* evaluation clock, 400 MHz with 1.4 ns high
vck ck0 0 pulse(0 {vdd} 1.0n 50p 50p 1.35n 2.5n)
rck ck0 clke 50

* blocks
* A spare th, held in hold mode, makes signoff load netlist/th.sp, where th_follower lives.
vthin thin 0 1.1
xthload thin thload_vo 0 vbn vdd 0 th
xfp hp vfp vbn vdd 0 th_follower
xfn hn vfn vbn vdd 0 th_follower
xlad refp refn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 vbn vdd 0 ladder
xpa vfp vfn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 vbp vddpa vddpa 0 preamp_array
xs1 op1 on1 clke q1 qb1 vbp vdds 0 slice
xs2 op2 on2 clke q2 qb2 vbp vdds 0 slice
xs3 op3 on3 clke q3 qb3 vbp vdds 0 slice
xs4 op4 on4 clke q4 qb4 vbp vdds 0 slice
xs5 op5 on5 clke q5 qb5 vbp vdds 0 slice
xs6 op6 on6 clke q6 qb6 vbp vdds 0 slice
xs7 op7 on7 clke q7 qb7 vbp vdds 0 slice
xs8 op8 on8 clke q8 qb8 vbp vdds 0 slice
xs9 op9 on9 clke q9 qb9 vbp vdds 0 slice
xs10 op10 on10 clke q10 qb10 vbp vdds 0 slice
xs11 op11 on11 clke q11 qb11 vbp vdds 0 slice
xs12 op12 on12 clke q12 qb12 vbp vdds 0 slice
xs13 op13 on13 clke q13 qb13 vbp vdds 0 slice
xs14 op14 on14 clke q14 qb14 vbp vdds 0 slice
xs15 op15 on15 clke q15 qb15 vbp vdds 0 slice

* The slices run from their own source, which is set to 0 V for the DC sweep so that their
* floating reset-phase nodes do not slow it. reset restores it before the transient.
vsl vdds 0 {vdd}
vpa vddpa 0 {vdd}

* encoder flop input, estimate
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

* start every set-reset latch in a definite state, so the operating point is not metastable
.nodeset v(q1)={vdd} v(qb1)=0 v(q2)={vdd} v(qb2)=0 v(q3)={vdd} v(qb3)=0 v(q4)={vdd} v(qb4)=0 v(q5)={vdd} v(qb5)=0 v(q6)={vdd} v(qb6)=0 v(q7)={vdd} v(qb7)=0 v(q8)={vdd} v(qb8)=0 v(q9)={vdd} v(qb9)=0 v(q10)={vdd} v(qb10)=0 v(q11)={vdd} v(qb11)=0 v(q12)={vdd} v(qb12)=0 v(q13)={vdd} v(qb13)=0 v(q14)={vdd} v(qb14)=0 v(q15)={vdd} v(qb15)=0

.options method=gear reltol=1e-3 itl2=200 rshunt=1e11 klu
.save v(dm) v(vfp) v(vfn) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16)
.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15)
.save v(xpa.ap_9) v(xpa.an_9) v(xpa.x1_9.sa) v(xpa.x2_8.s) v(clke) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vsup) i(vpa) i(vsl)

.control
set wr_singlescale
set wr_vecnames

* DC sweep
alter vsl dc = 0
dc vdm -0.44 0.44 10m
let vf = v(vfp) - v(vfn)
let a8 = v(xpa.ap_9) - v(xpa.an_9)
let d1 = v(op1) - v(on1)
let d2 = v(op2) - v(on2)
let d3 = v(op3) - v(on3)
let d4 = v(op4) - v(on4)
let d5 = v(op5) - v(on5)
let d6 = v(op6) - v(on6)
let d7 = v(op7) - v(on7)
let d8 = v(op8) - v(on8)
let d9 = v(op9) - v(on9)
let d10 = v(op10) - v(on10)
let d11 = v(op11) - v(on11)
let d12 = v(op12) - v(on12)
let d13 = v(op13) - v(on13)
let d14 = v(op14) - v(on14)
let d15 = v(op15) - v(on15)
wrdata thresholds_dc.txt vf a8 v(xpa.ap_9) v(xpa.an_9) v(xpa.x1_9.sa) v(xpa.x2_8.s) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16) d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
meas dc thr1 when d1=0
set thr1 = $&thr1
meas dc thr2 when d2=0
set thr2 = $&thr2
meas dc thr3 when d3=0
set thr3 = $&thr3
meas dc thr4 when d4=0
set thr4 = $&thr4
meas dc thr5 when d5=0
set thr5 = $&thr5
meas dc thr6 when d6=0
set thr6 = $&thr6
meas dc thr7 when d7=0
set thr7 = $&thr7
meas dc thr8 when d8=0
set thr8 = $&thr8
meas dc thr9 when d9=0
set thr9 = $&thr9
meas dc thr10 when d10=0
set thr10 = $&thr10
meas dc thr11 when d11=0
set thr11 = $&thr11
meas dc thr12 when d12=0
set thr12 = $&thr12
meas dc thr13 when d13=0
set thr13 = $&thr13
meas dc thr14 when d14=0
set thr14 = $&thr14
meas dc thr15 when d15=0
set thr15 = $&thr15

* stage-1 time constant at threshold 8
alter vdm dc = $thr8
alter vdm ac = 1
ac dec 40 1e6 1e11
let h1 = mag((v(xpa.ap_9) - v(xpa.an_9)) / (v(vfp) - v(vfn)))
let h1n = h1 / h1[0]
meas ac f1 when h1n=0.7071
let stage1_tau_ps = 1e12 / (2 * 3.14159265 * f1)
print stage1_tau_ps

* stage-2 time constant, driven by stage 1 in the same run
let h2 = mag((v(op8) - v(on8)) / (v(xpa.ap_9) - v(xpa.an_9)))
let h2n = h2 / h2[0]
meas ac f2 when h2n=0.7071
let stage2_tau_ps = 1e12 / (2 * 3.14159265 * f2)
print stage2_tau_ps

* clocked staircase around the DC thresholds
alterparam t1 = $thr1
alterparam t2 = $thr2
alterparam t3 = $thr3
alterparam t4 = $thr4
alterparam t5 = $thr5
alterparam t6 = $thr6
alterparam t7 = $thr7
alterparam t8 = $thr8
alterparam t9 = $thr9
alterparam t10 = $thr10
alterparam t11 = $thr11
alterparam t12 = $thr12
alterparam t13 = $thr13
alterparam t14 = $thr14
alterparam t15 = $thr15
reset
tran 100p 341.5n
meas tran preamp_current avg i(vpa) from=10n to=260n
meas tran slice_current avg i(vsl) from=10n to=260n
let preamp_array_ma = -1e3 * preamp_current
let slices_ua = -1e6 * slice_current
print preamp_array_ma slices_ua
wrdata thresholds_clocked.txt v(dm) v(clke) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
