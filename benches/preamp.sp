preamp testbench: gain, pole and output common mode
* =============================================================================
* preamp.sp   preamplifier gain and output common mode
* =============================================================================

* supplies and bias
vdd   vdd   0     {vdd}
vref  ref   0     {vref}
ibias vdd   nbias 10u

* inputs from the top plates, 1 kOhm source
vinp  sp    ref   dc 0 ac  0.5
vinn  sn    ref   dc 0 ac -0.5
rsp   sp    inp   1k
rsn   sn    inn   1k

* preamp loaded by the latch in reset
x1    inp   inn   outp outn nbias vdd 0 preamp
xlat  outp  outn  clk  lp   ln    vdd 0 latch
vclk  clk   0     0
* estimated wire load, preamp to latch
cwp   outp  0     8f
cwn   outn  0     8f

* full trim common-mode current, about 8 uA in all
* the current sources stand in for the trim DAC's unit sinks
itp   outp  0     4u
itn   outn  0     4u

.control
op
let out_cm_v   = (v(outp) + v(outn)) / 2
let tail_v     = v(x1.tail)
let pair_vds_v = out_cm_v - tail_v
let bias_v     = v(x1.pbias)
print out_cm_v tail_v pair_vds_v bias_v

ac dec 40 1k 10g
let diff = mag(v(outp) - v(outn))
meas ac gain find diff at=1k
let half = gain / sqrt(2)
meas ac pole_hz when diff=half fall=1
let pole_mhz = pole_hz / 1e6
print pole_mhz
.endc
.end
