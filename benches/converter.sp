* pon-trim whole converter at 1 MS/s, DC inputs, transistors and kit-cell logic
* =============================================================================
* converter.sp   whole converter from reset, up to seven DC inputs a run
* =============================================================================
* The converter bench (pon_trim/converter.py) runs this deck once for each
* group of DC inputs, after its own lines that set d0 to d6, conversions,
* power, trim_code and trim_search, and the bootstrap capacitors' initial
* state where a run starts them empty.
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/pon_trim_adc.spice

* -----------------------------------------------------------------------------
* Supplies, reference and bias
* -----------------------------------------------------------------------------
vvdd  vdd 0 {vdd}
vvss  vss 0 0
* reference buffer output impedance of 10 Ohm
vvref vref_source 0 {vref}
rref  vref_source vref 10
iib   vdd ibias 10u

* -----------------------------------------------------------------------------
* Clock, reset and trim pins
* -----------------------------------------------------------------------------
* 16 MHz with 100 ps edges through 50 Ohm; reset released at 100 ns
vclk   clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
rclk   clk_source clk 50
vrst   rst_source 0 pwl(0 0 100n 0 100.1n {vdd})
rrst   rst_source rst_n 1k
vt4    trim4_s 0 {vdd * floor(trim_code / 16)}
vt3    trim3_s 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt2    trim2_s 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt1    trim1_s 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt0    trim0_s 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
rt4    trim4_s trim4 1k
rt3    trim3_s trim3 1k
rt2    trim2_s trim2 1k
rt1    trim1_s trim1 1k
rt0    trim0_s trim0 1k
vsrch  search_s 0 {vdd * trim_search}
rsrch  search_s trim_search 1k

* -----------------------------------------------------------------------------
* Differential input through 1 kOhm
* -----------------------------------------------------------------------------
* Conversion k samples input k at 500 + 1000 k ns, the first one included.
* Input k + 1 arrives at 600 + 1000 k ns, after the gates of conversion k
* have opened, with 1 ns edges.
vinp inp_source 0 pwl(
+ 0 {vcm + d0 / 2}
+ 600n {vcm + d0 / 2} 601n {vcm + d1 / 2}
+ 1600n {vcm + d1 / 2} 1601n {vcm + d2 / 2}
+ 2600n {vcm + d2 / 2} 2601n {vcm + d3 / 2}
+ 3600n {vcm + d3 / 2} 3601n {vcm + d4 / 2}
+ 4600n {vcm + d4 / 2} 4601n {vcm + d5 / 2}
+ 5600n {vcm + d5 / 2} 5601n {vcm + d6 / 2} )
vinn inn_source 0 pwl(
+ 0 {vcm - d0 / 2}
+ 600n {vcm - d0 / 2} 601n {vcm - d1 / 2}
+ 1600n {vcm - d1 / 2} 1601n {vcm - d2 / 2}
+ 2600n {vcm - d2 / 2} 2601n {vcm - d3 / 2}
+ 3600n {vcm - d3 / 2} 3601n {vcm - d4 / 2}
+ 4600n {vcm - d4 / 2} 4601n {vcm - d5 / 2}
+ 5600n {vcm - d5 / 2} 5601n {vcm - d6 / 2} )
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* -----------------------------------------------------------------------------
* Converter, outputs loaded by kit inverters
* -----------------------------------------------------------------------------
xadc vinp vinn clk rst_n trim4 trim3 trim2 trim1 trim0 trim_search
+    data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+    vref ibias vdd vss pon_trim_adc
xl9 data9 vss vss vdd vdd l9 sky130_fd_sc_hd__inv_1
xl8 data8 vss vss vdd vdd l8 sky130_fd_sc_hd__inv_1
xl7 data7 vss vss vdd vdd l7 sky130_fd_sc_hd__inv_1
xl6 data6 vss vss vdd vdd l6 sky130_fd_sc_hd__inv_1
xl5 data5 vss vss vdd vdd l5 sky130_fd_sc_hd__inv_1
xl4 data4 vss vss vdd vdd l4 sky130_fd_sc_hd__inv_1
xl3 data3 vss vss vdd vdd l3 sky130_fd_sc_hd__inv_1
xl2 data2 vss vss vdd vdd l2 sky130_fd_sc_hd__inv_1
xl1 data1 vss vss vdd vdd l1 sky130_fd_sc_hd__inv_1
xl0 data0 vss vss vdd vdd l0 sky130_fd_sc_hd__inv_1
xlv valid vss vss vdd vdd lv sky130_fd_sc_hd__inv_1

* Only the read-out nets are kept, because all nets of a long record take
* gigabytes and slow every later step.
.save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2)
+     v(data1) v(data0) v(valid) i(vvdd) i(vvref)
+     v(xadc.xswp.xboost.ctop) v(xadc.xswp.xboost.cbot)
+     v(xadc.xswn.xboost.ctop) v(xadc.xswn.xboost.cbot)
+     v(xadc.xtop.xboost.ctop) v(xadc.xtop.xboost.cbot)

* Gear integration, because with the trapezoidal rule and 1 ns steps the
* latch regenerated the wrong way in a trial at tt (doc/failures). KLU halves
* the time of each point against the sparse solver; the deck has no .noise.
* Keep device bypass off and the truncation-error bound at its default. Bypass
* skipped the preamplifier's sub-millivolt steps (-5 mV converted to 512), and
* chgtol = 1e-13 let a decision go the wrong way (-1.19 V converted to 64).
.options method=gear klu
.csparam supply = {vdd}
.csparam reference = {vref}
.csparam in0 = {d0}
.csparam in1 = {d1}
.csparam in2 = {d2}
.csparam in3 = {d3}
.csparam in4 = {d4}
.csparam in5 = {d5}
.csparam in6 = {d6}
.csparam count = {conversions}
.csparam power_window = {power}

.control
set num_threads=1

* record up to the read-out of the last conversion
let stop = 250e-9 + count * 1e-6
tran 1n $&stop

* bootstrap capacitors at the start, as the sample and top boosters first
* turn on after reset, and as they turn on for the last conversion
let boost_first = 218.75e-9
let boost_last = boost_first + (count - 1) * 1e-6
let top_first = 187.5e-9
let top_last = top_first + (count - 1) * 1e-6
let booster_p = v(xadc.xswp.xboost.ctop) - v(xadc.xswp.xboost.cbot)
let booster_n = v(xadc.xswn.xboost.ctop) - v(xadc.xswn.xboost.cbot)
let booster_t = v(xadc.xtop.xboost.ctop) - v(xadc.xtop.xboost.cbot)
meas tran booster_p_start find booster_p at=0
meas tran booster_n_start find booster_n at=0
meas tran booster_t_start find booster_t at=0
meas tran booster_p_first find booster_p at=$&boost_first
meas tran booster_n_first find booster_n at=$&boost_first
meas tran booster_t_first find booster_t at=$&top_first
meas tran booster_p_last find booster_p at=$&boost_last
meas tran booster_n_last find booster_n at=$&boost_last
meas tran booster_t_last find booster_t at=$&top_last

* charge time to 99% of the supply, where the capacitors start empty
let charged = 0.99 * supply
if booster_p_start lt supply / 2
  meas tran booster_p_charged when booster_p=$&charged rise=1
end
if booster_n_start lt supply / 2
  meas tran booster_n_charged when booster_n=$&charged rise=1
end
if booster_t_start lt supply / 2
  meas tran booster_t_charged when booster_t=$&charged rise=1
end

* power over the last two conversions, vdd and vref together
if power_window > 0
  let from = stop - 2062.5e-9
  let to = stop - 62.5e-9
  meas tran ivdd avg i(vvdd) from=$&from to=$&to
  meas tran ivref avg i(vvref) from=$&from to=$&to
  let power_mw = -1e3 * (ivdd * supply + ivref * reference)
  print power_mw
end

* conversion k holds input k; its data is read 30 ns after valid rises
let inputs = vector(7)
let inputs[0] = in0
let inputs[1] = in1
let inputs[2] = in2
let inputs[3] = in3
let inputs[4] = in4
let inputs[5] = in5
let inputs[6] = in6
let k = 0
while k lt count
  let read = 1187.5e-9 + k * 1e-6 + 30e-9
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(data$bit) at=$&read
    if level lt 0
      echo Error: data$bit not read at conversion $&k
    end
    let code = code + weight * (level gt supply / 2)
    let weight = weight / 2
  end
  let strobe = -1
  meas tran strobe find v(valid) at=$&read
  if strobe lt supply / 2
    echo Error: no valid strobe at conversion $&k
  end
  let vin = inputs[k]
  echo vin_$&k = $&vin
  echo code_$&k = $&code
  let k = k + 1
end
rusage all
.endc
.end
