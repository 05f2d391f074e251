unit line: comparator threshold 31 ns after a full-scale comparison
* =============================================================================
* unit_line.sp   threshold shift after a saturating comparison
* =============================================================================
.include $ROOT/spice/comparator.spice
.param fullscale = 0
.option method = gear

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vrefsrc   vref_s  0       {vref}
rref      vref_s  vref    50
ibias     vdd     ibias   10u

* -----------------------------------------------------------------------------
* Differential input at the top-plate common mode, through 1 kOhm
* -----------------------------------------------------------------------------
* The full-scale input holds until the latch resets after the first decision,
* then the test input vtest has 31 ns before the second decision.
vcommon   cm      0       {vref}
vstep     vd      vx      pwl(0 {fullscale} 41.5n {fullscale} 42.5n 0)
vtest     vx      0       0
einp      inp_s   cm      vd   0   0.5
einn      inn_s   cm      vd   0  -0.5
rinp      inp_s   inp     1k
rinn      inn_s   inn     1k

* -----------------------------------------------------------------------------
* Clock from a logic buffer, rising at 10 and 72.5 ns
* -----------------------------------------------------------------------------
vclock    ck      0       pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
xclock    ck      0       0    vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_4

* -----------------------------------------------------------------------------
* Trim lines and search, 1 kOhm drivers
* -----------------------------------------------------------------------------
vlow      low_s   0       0
vhigh     high_s  0       0
rt1       low_s   t1      1k
rt2       low_s   t2      1k
rt3       low_s   t3      1k
rt4       low_s   t4      1k
rt5       low_s   t5      1k
rt6       low_s   t6      1k
rt7       low_s   t7      1k
rt8       low_s   t8      1k
rt9       low_s   t9      1k
rt10      low_s   t10     1k
rt11      low_s   t11     1k
rt12      low_s   t12     1k
rt13      low_s   t13     1k
rt14      low_s   t14     1k
rt15      low_s   t15     1k
rt16      high_s  t16     1k
rt17      high_s  t17     1k
rt18      high_s  t18     1k
rt19      high_s  t19     1k
rt20      high_s  t20     1k
rt21      high_s  t21     1k
rt22      high_s  t22     1k
rt23      high_s  t23     1k
rt24      high_s  t24     1k
rt25      high_s  t25     1k
rt26      high_s  t26     1k
rt27      high_s  t27     1k
rt28      high_s  t28     1k
rt29      high_s  t29     1k
rt30      high_s  t30     1k
rt31      high_s  t31     1k
vsearch   srch_s  0       0
rsearch   srch_s  search  1k

* -----------------------------------------------------------------------------
* Comparator and its load
* -----------------------------------------------------------------------------
xcmp inp inn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 search outp outn vref ibias vdd 0 comparator
xloadp    outp    0       0    vdd  vdd  qp   sky130_fd_sc_hd__inv_2
xloadn    outn    0       0    vdd  vdd  qn   sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Static threshold and threshold after full scale, codes 0, 15 and 31
* -----------------------------------------------------------------------------
* The static threshold is the DC null of the preamplifier outputs with the
* latch in reset, whose own offset is zero on the schematic. At codes 0 and 31
* the full-scale input drives the side that holds every unit sink low. At
* code 15 the kicks of the two sides cancel, which leaves the preamplifier's
* own recovery. The
* threshold after it is bisected on latch decisions within 4 mV of the null,
* to 16 uV.
.control
set store = $curplot
let supply = 0
let null = 0
let static = 0
let low = 0
let high = 0
let middle = 0
let held = 0
let failures = 0
let shift_code0_mv = 0
let shift_code15_mv = 0
let shift_code31_mv = 0
let null_code0_mv = 0
let null_code15_mv = 0
let null_code31_mv = 0

op
let {$store}.supply = v(vdd)
destroy $curplot
setplot $store

foreach code 0 15 31
  * static null, wide then fine
  alterparam fullscale = 0
  reset
  if $code > 0
    alter vlow dc = $&supply
  end
  if $code = 31
    alter vhigh dc = $&supply
  end
  dc vtest -0.04 0.04 0.001
  let null = 1
  meas dc null when v(xcmp.pop)=v(xcmp.pon)
  let {$store}.null = null
  destroy $curplot
  setplot $store
  let low = null - 0.001
  let high = null + 0.001
  dc vtest $&low $&high 0.00002
  let null = 1
  meas dc null when v(xcmp.pop)=v(xcmp.pon)
  let {$store}.static = null
  destroy $curplot
  setplot $store
  if abs(static) > 0.5
    let failures = failures + 1
  end

  * threshold 31 ns after full scale
  if $code < 31
    alterparam fullscale = 1.2
  else
    alterparam fullscale = -1.2
  end
  reset
  if $code > 0
    alter vlow dc = $&supply
  end
  if $code = 31
    alter vhigh dc = $&supply
  end
  let low = static - 0.004
  let high = static + 0.004
  let step = 0
  while step < 9
    let middle = (low + high) / 2
    alter vtest dc = $&middle
    tran 10p 100n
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
  let middle = (low + high) / 2
  if abs(middle - static) > 0.004 - 2e-5
    let failures = failures + 1
  end
  if $code = 0
    let shift_code0_mv = 1000 * (middle - static)
    let null_code0_mv = 1000 * static
  end
  if $code = 15
    let shift_code15_mv = 1000 * (middle - static)
    let null_code15_mv = 1000 * static
  end
  if $code = 31
    let shift_code31_mv = 1000 * (middle - static)
    let null_code31_mv = 1000 * static
  end
end

if failures > 0
  echo "error: $&failures unit line measures failed or a threshold lies outside the search"
else
  print null_code0_mv null_code15_mv null_code31_mv
  print shift_code0_mv shift_code15_mv shift_code31_mv
end
.endc
.end
