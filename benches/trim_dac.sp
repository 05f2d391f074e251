trim DAC: differential output current over all codes
* =============================================================================
* trim_dac.sp   trim DAC output current at every code
* =============================================================================
.include $ROOT/spice/preamp.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vrefsrc   vref_s  0       {vref}
rref      vref_s  vref    50
rrefc     vref_s  vrefc   50
ibias     vdd     nbias   10u

* -----------------------------------------------------------------------------
* Common-mode reference: the preamplifier with a trim DAC at code 16
* -----------------------------------------------------------------------------
vhigh     high    0       {vdd}
xpre      vrefc   vrefc   cmp  cmn  nbias vdd 0 preamp
xtrimc    cmp     cmn
+         high high high high high high high high high high high high high high high high
+         0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+         0 vrefc nbias vdd 0 trim_dac

* -----------------------------------------------------------------------------
* Trim DAC under test, outputs held at that common mode
* -----------------------------------------------------------------------------
vholdp    outp    0       1
vholdn    outn    0       1
xtrim     outp    outn
+         t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+         t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         search vref nbias vdd 0 trim_dac

* thermometer lines and search, 1 kOhm drivers
vt1       t1_s    0       0
vt2       t2_s    0       0
vt3       t3_s    0       0
vt4       t4_s    0       0
vt5       t5_s    0       0
vt6       t6_s    0       0
vt7       t7_s    0       0
vt8       t8_s    0       0
vt9       t9_s    0       0
vt10      t10_s   0       0
vt11      t11_s   0       0
vt12      t12_s   0       0
vt13      t13_s   0       0
vt14      t14_s   0       0
vt15      t15_s   0       0
vt16      t16_s   0       0
vt17      t17_s   0       0
vt18      t18_s   0       0
vt19      t19_s   0       0
vt20      t20_s   0       0
vt21      t21_s   0       0
vt22      t22_s   0       0
vt23      t23_s   0       0
vt24      t24_s   0       0
vt25      t25_s   0       0
vt26      t26_s   0       0
vt27      t27_s   0       0
vt28      t28_s   0       0
vt29      t29_s   0       0
vt30      t30_s   0       0
vt31      t31_s   0       0
rt1       t1_s    t1      1k
rt2       t2_s    t2      1k
rt3       t3_s    t3      1k
rt4       t4_s    t4      1k
rt5       t5_s    t5      1k
rt6       t6_s    t6      1k
rt7       t7_s    t7      1k
rt8       t8_s    t8      1k
rt9       t9_s    t9      1k
rt10      t10_s   t10     1k
rt11      t11_s   t11     1k
rt12      t12_s   t12     1k
rt13      t13_s   t13     1k
rt14      t14_s   t14     1k
rt15      t15_s   t15     1k
rt16      t16_s   t16     1k
rt17      t17_s   t17     1k
rt18      t18_s   t18     1k
rt19      t19_s   t19     1k
rt20      t20_s   t20     1k
rt21      t21_s   t21     1k
rt22      t22_s   t22     1k
rt23      t23_s   t23     1k
rt24      t24_s   t24     1k
rt25      t25_s   t25     1k
rt26      t26_s   t26     1k
rt27      t27_s   t27     1k
rt28      t28_s   t28     1k
rt29      t29_s   t29     1k
rt30      t30_s   t30     1k
rt31      t31_s   t31     1k
vsearch   srch_s  0       0
rsearch   srch_s  search  1k

* -----------------------------------------------------------------------------
* Code sweep, search cell low then high
* -----------------------------------------------------------------------------
* The differential current is the sink current on outp less that on outn,
* read from the holding sources.
.control
set store = $curplot
let supply = 0
let common = 0
let current = vector(64)
let total = vector(64)
let sample = 0
let sink = 0
let failures = 0

op
let {$store}.supply = v(vdd)
let {$store}.common = (v(cmp) + v(cmn)) / 2
destroy $curplot
setplot $store
if common < 0.3
  let failures = failures + 1
end
if common > supply
  let failures = failures + 1
end
alter vholdp dc = $&common
alter vholdn dc = $&common

let state = 0
while state < 2
  if state = 1
    alter vsearch dc = $&supply
  end
  let code = 0
  while code < 32
    if code > 0
      alter vt$&code dc = $&supply
    end
    op
    let {$store}.sample = i(vholdn) - i(vholdp)
    let {$store}.sink = -(i(vholdn) + i(vholdp))
    destroy $curplot
    setplot $store
    let index = 32 * state + code
    let current[index] = sample
    let total[index] = sink
    let code = code + 1
  end
  foreach line 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alter vt$line dc = 0
  end
  let state = state + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let rising = 0
let falling = 0
let largest = 0
let smallest = 1
let sum = 0
let state = 0
while state < 2
  let code = 0
  while code < 31
    let index = 32 * state + code
    let step = current[index + 1] - current[index]
    if step > 0
      let rising = rising + 1
    end
    if step < 0
      let falling = falling + 1
    end
    if abs(step) > largest
      let largest = abs(step)
    end
    if abs(step) < smallest
      let smallest = abs(step)
    end
    let sum = sum + abs(step)
    let code = code + 1
  end
  let state = state + 1
end
if vecmin(total) < 1e-9
  let failures = failures + 1
end

let monotonic = 0
if rising = 62
  let monotonic = 1
end
if falling = 62
  let monotonic = 1
end
let unit_na = 1e9 * sum / 124
let largest_step_na = 1e9 * largest
let smallest_step_na = 1e9 * smallest
let search_shift_steps = abs(current[47] - current[15]) / (sum / 62)
let common_mode_v = common

if failures > 0
  echo "error: $&failures trim DAC operating points out of range"
else
  print monotonic unit_na largest_step_na smallest_step_na search_shift_steps common_mode_v
end
.endc
.end
