preamp testbench: gain, pole, output common mode and input capacitance
* =============================================================================
* preamp.sp   preamplifier gain with its comparator loads
* =============================================================================
.include $ROOT/spice/latch.spice
.include $ROOT/spice/trim_dac.spice

* supplies and bias
vdd    vdd   0     {vdd}
vrefs  refs  0     {vref}
rref   refs  ref   50
ibias  vdd   nbias 10u

* inputs from the top plates, 1 kOhm source
vinp   sp    ref   dc 0 ac  0.5
vinn   sn    ref   dc 0 ac -0.5
rsp    sp    inp   1k
rsn    sn    inn   1k

* preamp
xpre   inp   inn   outp outn nbias vdd 0 preamp

* latch in reset
vclk   clk   0     0
xlat   outp  outn  clk  lp   ln    vdd 0 latch

* trim DAC at code 16, search cell in operation
vhigh  high  0     {vdd}
xtrim  outp  outn
+      high high high high high high high high high high high high high high high high
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 ref nbias vdd 0 trim_dac

* estimated wire load, preamp to latch and trim DAC
cwp    outp  0     8f
cwn    outn  0     8f

.control
set store = $curplot
let out_cm_v = 0
let gain = 0
let pole_hz = 0
let input_p = 0
let input_n = 0
let failures = 0

op
let {$store}.out_cm_v = (v(outp) + v(outn)) / 2
destroy $curplot
setplot $store

ac dec 40 1k 10g
let diff = mag(v(outp) - v(outn))
let gain = -1
let pole_hz = -1
meas ac gain find diff at=1k
let half = gain / sqrt(2)
meas ac pole_hz when diff=half fall=1
let {$store}.gain = gain
let {$store}.pole_hz = pole_hz
destroy $curplot
setplot $store

* input capacitance of each side at 1 MHz, Miller included
* Each side's current is read from its 1 kOhm source resistor.
ac lin 1 1meg 1meg
let input_p = -1
let input_n = -1
let input_p = imag((v(sp) - v(inp)) / 1k / v(inp)) / (2 * pi * 1e6)
let input_n = imag((v(sn) - v(inn)) / 1k / v(inn)) / (2 * pi * 1e6)
let {$store}.input_p = input_p
let {$store}.input_n = input_n
destroy $curplot
setplot $store

if gain < 0
  let failures = failures + 1
end
if pole_hz < 0
  let failures = failures + 1
end
if input_p <= 0
  let failures = failures + 1
end
if input_n <= 0
  let failures = failures + 1
end
let pole_mhz = pole_hz / 1e6
let input_p_ff = 1e15 * input_p
let input_n_ff = 1e15 * input_n
let input_mismatch_pct = 200 * abs(input_p - input_n) / (input_p + input_n)
let settling_tau_ns = 1e9 / (2 * pi * pole_hz)
if failures > 0
  echo "error: $&failures preamp measures failed"
else
  print gain pole_mhz settling_tau_ns out_cm_v
  print input_p_ff input_n_ff input_mismatch_pct
end
.endc
.end
