preamp testbench: gain, pole and output common mode
* =============================================================================
* preamp.sp   preamplifier gain and output common mode
* =============================================================================

* supplies and bias
vdd   vdd  0    {vdd}
vref  ref  0    {vref}
ibias1 vdd nbias1 10u
ibias2 vdd nbias2 10u

* inputs from the top plates, 1 kOhm source
vinp  sp   ref  dc 0 ac  0.5
vinn  sn   ref  dc 0 ac -0.5
rsp   sp   inp  1k
rsn   sn   inn  1k

* preamp loaded by the latch in reset
x1    inp  inn  outp  outn  nbias1 vdd 0 preamp
cwp   outp 0    8f
cwn   outn 0    8f
xlat1 outp outn clk   lp    ln    vdd 0 latch
vclk  clk  0    0

* second copy with the full trim current, 4 uA a side
* the current sources stand in for the trim DAC's unit sinks
x2    inp  inn  tp    tn    nbias2 vdd 0 preamp
itp   tp   0    4u
itn   tn   0    4u
ctp   tp   0    8f
ctn   tn   0    8f
xlat2 tp   tn   clk   lp2   ln2   vdd 0 latch

.control
op
let out_cm_v      = (v(outp) + v(outn)) / 2
let out_cm_trim_v = (v(tp) + v(tn)) / 2
let tail_v        = v(x1.tail)
let pair_vds_v    = out_cm_trim_v - v(x2.tail)
let bias_v = v(x1.pbias)
print out_cm_v out_cm_trim_v tail_v pair_vds_v bias_v

ac dec 40 1k 10g
let diff      = mag(v(outp) - v(outn))
let diff_trim = mag(v(tp) - v(tn))
meas ac gain      find diff      at=1k
meas ac gain_trim find diff_trim at=1k
let half = gain / sqrt(2)
meas ac pole_hz   when diff=half fall=1
let pole_mhz = pole_hz / 1e6
print pole_mhz
.endc
.end
