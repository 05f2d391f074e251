latch testbench: decision time 0.1 mV past the threshold
* =============================================================================
* latch.sp   StrongARM decision time 0.1 mV past its threshold
* =============================================================================
* The source is the preamplifier's output stage, its res_high_po load from vdd
* carrying the load current, so the common mode and the source resistance
* follow the supply, the temperature and the resistor corner. 5 uA is the
* highest load current of the preamplifier at the five corners, which puts the
* common mode up to 0.12 V below the preamplifier's.
.param load   = 5u
.param rload  = 100k
.param start  = -5m
.param first  = 0
.param second = 0
.option method = gear

* supply
vdd    vdd  0    {vdd}

* clock from a logic buffer, rising at 10, 72.5 and 135 ns
vck    ck   0    pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
xck    ck   0    0  vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* preamplifier loads, four 0.69 x 64 um segments a side
xrp1   vdd  rp1  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrp2   rp1  rp2  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrp3   rp2  rp3  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrp4   rp3  inp  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrn1   vdd  rn1  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrn2   rn1  rn2  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrn3   rn2  rn3  0  sky130_fd_pr__res_high_po w=0.69 l=64
xrn4   rn3  inn  0  sky130_fd_pr__res_high_po w=0.69 l=64

* load currents for the start, first and second differential inputs
* Each input changes just after the latch resets, so it has 30 ns to settle.
ip     inp  0    pwl(0 {load-start/(2*rload)}  42n {load-start/(2*rload)}  43n {load-first/(2*rload)}
+                    104.5n {load-first/(2*rload)} 105.5n {load-second/(2*rload)})
in     inn  0    pwl(0 {load+start/(2*rload)}  42n {load+start/(2*rload)}  43n {load+first/(2*rload)}
+                    104.5n {load+first/(2*rload)} 105.5n {load+second/(2*rload)})

* estimated wire load, preamp to latch
cwp    inp  0    8f
cwn    inn  0    8f

* latch with logic inputs as loads
xlatch inp  inn  clk outp outn vdd 0 latch
xloadp outp 0    0   vdd  vdd  qp sky130_fd_sc_hd__inv_2
xloadn outn 0    0   vdd  vdd  qn sky130_fd_sc_hd__inv_2

.control
set store = $curplot
let supply = 0
let rout = 0
let low = 0
let high = 0
let middle = 0
let held = 0
let rising = 0
let falling = 0
let h1 = 0
let h2 = 0
let h3 = 0
let upward = 0
let downward = 0
let failures = 0
let span = 2e-3
let current = 5e-6
alterparam load = $&current

* -----------------------------------------------------------------------------
* Source resistance from the load drop
* -----------------------------------------------------------------------------
op
let {$store}.supply = v(vdd)
let {$store}.rout = (v(vdd) - (v(inp) + v(inn)) / 2) / current
destroy $curplot
setplot $store
alterparam rload = $&rout

* -----------------------------------------------------------------------------
* Thresholds from the low and the high state, on the second edge
* -----------------------------------------------------------------------------
* Eight halvings of 4 mV leave 16 uV. The state before the edge is the one
* that the final run holds before the same decision.
foreach state -5e-3 5e-3
  alterparam start = $state
  let low = -span
  let high = span
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    alterparam first = $&middle
    reset
    tran 5p 100n
    let held = -1
    meas tran held find v(outp) at=99n
    let {$store}.held = held
    destroy $curplot
    setplot $store
    if held < 0
      let failures = failures + 1
    end
    if held > supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if abs(low + high) > 2 * span - 1e-4
    let failures = failures + 1
  end
  if $state < 0
    let upward = (low + high) / 2
  else
    let downward = (low + high) / 2
  end
end

* -----------------------------------------------------------------------------
* Decisions 0.1 mV past each threshold
* -----------------------------------------------------------------------------
let first = upward + 1e-4
let second = downward - 1e-4
alterparam start = -5e-3
alterparam first = $&first
alterparam second = $&second
reset
tran 5p 180n
let half = supply / 2
let rising = -1
let falling = -1
let h1 = -1
let h2 = -1
let h3 = -1
meas tran rising  trig v(clk) val=$&half rise=1 td=70n  targ v(outp) val=$&half rise=1 td=70n
meas tran falling trig v(clk) val=$&half rise=1 td=130n targ v(outn) val=$&half rise=1 td=130n
meas tran h1 find v(outp) at=70n
meas tran h2 find v(outp) at=132n
meas tran h3 find v(outp) at=178n
let {$store}.rising = rising
let {$store}.falling = falling
let {$store}.h1 = h1
let {$store}.h2 = h2
let {$store}.h3 = h3
destroy $curplot
setplot $store

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let half = supply / 2
let common_mode_v = supply - current * rout
let source_kohm = rout / 1000
let threshold_up_mv = 1000 * upward
let threshold_down_mv = 1000 * downward
let wrong_decisions = (h1 gt half) + (h2 lt half) + (h3 gt half)
foreach measure h1 h2 h3 rising falling
  if $measure < 0
    let failures = failures + 1
  end
end
let decision_ns = 1e9 * rising
if falling > rising
  let decision_ns = 1e9 * falling
end

if failures > 0
  echo "error: $&failures latch measures failed or a threshold lies outside the search"
else
  print common_mode_v source_kohm threshold_up_mv threshold_down_mv
  print wrong_decisions decision_ns
end
.endc
.end
