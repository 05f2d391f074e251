* =============================================================================
* switch_ron.sp   sample switch on-resistance over the input range
* =============================================================================

* one input point
* The input and the tied plates are driven through 1 kOhm each, 10 mV apart,
* and the resistance is taken from the voltages on both sides of the switch.
.subckt ron_point pin plate sample boost vdd vss level=0
vin    src   vss  dc {level}
rin    src   pin  1k
vplate psrc  vss  dc {level + 0.01}
rplate psrc  plate 1k
xsw pin plate plate plate plate plate plate plate plate plate plate plate sample boost vdd vss sample_switch
.ends

* supplies and clocking, 50 Ohm drivers with 0.5 ns edges
vdd   vdd   0  dc {vdd}
vsmp  smps  0  pulse(0 {vdd} 200n 0.5n 0.5n 1u 2u)
rsmp  smps  sample 50
vbst  bsts  0  pulse(0 {vdd} 231.25n 0.5n 0.5n 1u 2u)
rbst  bsts  boost  50

* input points, 0 to 1.2 V
x0  p0  q0  sample boost vdd 0 ron_point level=0.0
x1  p1  q1  sample boost vdd 0 ron_point level=0.1
x2  p2  q2  sample boost vdd 0 ron_point level=0.2
x3  p3  q3  sample boost vdd 0 ron_point level=0.3
x4  p4  q4  sample boost vdd 0 ron_point level=0.4
x5  p5  q5  sample boost vdd 0 ron_point level=0.5
x6  p6  q6  sample boost vdd 0 ron_point level=0.6
x7  p7  q7  sample boost vdd 0 ron_point level=0.7
x8  p8  q8  sample boost vdd 0 ron_point level=0.8
x9  p9  q9  sample boost vdd 0 ron_point level=0.9
x10 p10 q10 sample boost vdd 0 ron_point level=1.0
x11 p11 q11 sample boost vdd 0 ron_point level=1.1
x12 p12 q12 sample boost vdd 0 ron_point level=1.2

.tran 0.2n 600n

* resistance at each point, 300 ns into the boost phase
.meas tran ron0  find par('1k*(v(q0)-v(p0))/(v(x0.psrc)-v(q0))')    at=550n
.meas tran ron1  find par('1k*(v(q1)-v(p1))/(v(x1.psrc)-v(q1))')    at=550n
.meas tran ron2  find par('1k*(v(q2)-v(p2))/(v(x2.psrc)-v(q2))')    at=550n
.meas tran ron3  find par('1k*(v(q3)-v(p3))/(v(x3.psrc)-v(q3))')    at=550n
.meas tran ron4  find par('1k*(v(q4)-v(p4))/(v(x4.psrc)-v(q4))')    at=550n
.meas tran ron5  find par('1k*(v(q5)-v(p5))/(v(x5.psrc)-v(q5))')    at=550n
.meas tran ron6  find par('1k*(v(q6)-v(p6))/(v(x6.psrc)-v(q6))')    at=550n
.meas tran ron7  find par('1k*(v(q7)-v(p7))/(v(x7.psrc)-v(q7))')    at=550n
.meas tran ron8  find par('1k*(v(q8)-v(p8))/(v(x8.psrc)-v(q8))')    at=550n
.meas tran ron9  find par('1k*(v(q9)-v(p9))/(v(x9.psrc)-v(q9))')    at=550n
.meas tran ron10 find par('1k*(v(q10)-v(p10))/(v(x10.psrc)-v(q10))') at=550n
.meas tran ron11 find par('1k*(v(q11)-v(p11))/(v(x11.psrc)-v(q11))') at=550n
.meas tran ron12 find par('1k*(v(q12)-v(p12))/(v(x12.psrc)-v(q12))') at=550n
.meas tran gate_boost_v find par('v(x12.xsw.gate)-v(p12)') at=550n

.meas tran ron_max_ohm param='max(max(max(max(ron0,ron1),max(ron2,ron3)),max(max(ron4,ron5),max(ron6,ron7))),max(max(max(ron8,ron9),max(ron10,ron11)),ron12))'
.end
