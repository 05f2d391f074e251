trim sweep: input-referred offset of the comparator at each trim code
* =============================================================================
* trim_sweep.sp   trim DAC transfer from the preamplifier null
* =============================================================================
.include $ROOT/spice/comparator.spice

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
vcommon   cm      0       {vref}
vdiff     vd      0       0
einp      inp_s   cm      vd   0   0.5
einn      inn_s   cm      vd   0  -0.5
rinp      inp_s   inp     1k
rinn      inn_s   inn     1k

* -----------------------------------------------------------------------------
* Latch clock held low, so the latch stays in reset
* -----------------------------------------------------------------------------
vclk      clk_s   0       0
rclk      clk_s   clk     1k

* -----------------------------------------------------------------------------
* Trim lines and search, 1 kOhm drivers
* -----------------------------------------------------------------------------
vt1       t1_s     0       0
vt2       t2_s     0       0
vt3       t3_s     0       0
vt4       t4_s     0       0
vt5       t5_s     0       0
vt6       t6_s     0       0
vt7       t7_s     0       0
vt8       t8_s     0       0
vt9       t9_s     0       0
vt10      t10_s    0       0
vt11      t11_s    0       0
vt12      t12_s    0       0
vt13      t13_s    0       0
vt14      t14_s    0       0
vt15      t15_s    0       0
vt16      t16_s    0       0
vt17      t17_s    0       0
vt18      t18_s    0       0
vt19      t19_s    0       0
vt20      t20_s    0       0
vt21      t21_s    0       0
vt22      t22_s    0       0
vt23      t23_s    0       0
vt24      t24_s    0       0
vt25      t25_s    0       0
vt26      t26_s    0       0
vt27      t27_s    0       0
vt28      t28_s    0       0
vt29      t29_s    0       0
vt30      t30_s    0       0
vt31      t31_s    0       0
rt1       t1_s     t1     1k
rt2       t2_s     t2     1k
rt3       t3_s     t3     1k
rt4       t4_s     t4     1k
rt5       t5_s     t5     1k
rt6       t6_s     t6     1k
rt7       t7_s     t7     1k
rt8       t8_s     t8     1k
rt9       t9_s     t9     1k
rt10      t10_s    t10    1k
rt11      t11_s    t11    1k
rt12      t12_s    t12    1k
rt13      t13_s    t13    1k
rt14      t14_s    t14    1k
rt15      t15_s    t15    1k
rt16      t16_s    t16    1k
rt17      t17_s    t17    1k
rt18      t18_s    t18    1k
rt19      t19_s    t19    1k
rt20      t20_s    t20    1k
rt21      t21_s    t21    1k
rt22      t22_s    t22    1k
rt23      t23_s    t23    1k
rt24      t24_s    t24    1k
rt25      t25_s    t25    1k
rt26      t26_s    t26    1k
rt27      t27_s    t27    1k
rt28      t28_s    t28    1k
rt29      t29_s    t29    1k
rt30      t30_s    t30    1k
rt31      t31_s    t31    1k
vsearch   srch_s  0       0
rsearch   srch_s  search  1k

* -----------------------------------------------------------------------------
* Comparator and its load
* -----------------------------------------------------------------------------
xcmp inp inn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 search outp outn vref ibias vdd 0 comparator
cloadp    outp    0       5f
cloadn    outn    0       5f

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------
* Each code's offset is the input at which the preamplifier outputs cross, with
* the latch in reset. It is found by secant steps on operating points, starting
* from the offset predicted from the previous two codes, and the last step is
* taken without a further point once it is below 50 uV, where a slope off by 4%
* leaves 2 uV. Operating points after an alter converge in about 35 iterations,
* where each point of a DC sweep took 40 to 60 under the HSPICE mode.
.control
set store = $curplot
let offset = vector(32)
let failures = 0
let supply = 0
let code = 0
let done = 0
let input = 0
let output = 0
let last_input = 0
let last_output = 0
let slope = 0
let correction = 1
let tries = 0
let result = 1
let searched = 1
let points = 0

op
let {$store}.supply = v(vdd)
let {$store}.last_output = v(xcmp.pop) - v(xcmp.pon)
destroy $curplot
setplot $store

* slope at zero input and code 0, from a second point 1 mV away
let input = 0.001
alter vdiff dc = $&input
op
let {$store}.output = v(xcmp.pop) - v(xcmp.pon)
destroy $curplot
setplot $store
let slope = (output - last_output) / input
let input = input - output / slope
let points = 2

* codes 0 to 31, then code 15 with the search cell moved
while done = 0
  if code > 0
    if code < 32
      alter vt$&code dc = $&supply
    end
  end
  if code = 1
    let input = offset[0] + 0.0014
  end
  if code > 1
    if code < 32
      let input = 2 * offset[code - 1] - offset[code - 2]
    end
  end
  if code = 32
    alter vsearch dc = $&supply
    foreach line 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      alter vt$line dc = 0
    end
    let input = 1.5 * offset[15] - 0.5 * offset[16]
  end

  * secant steps; the slope is updated only over steps above 20 uV
  let result = 1
  let tries = 0
  let correction = 1
  while tries < 8
    alter vdiff dc = $&input
    op
    let {$store}.output = v(xcmp.pop) - v(xcmp.pon)
    destroy $curplot
    setplot $store
    let points = points + 1
    if tries > 0
      if abs(input - last_input) > 20e-6
        let slope = (output - last_output) / (input - last_input)
      end
    end
    if slope <= 0
      let tries = 8
    else
      let last_input = input
      let last_output = output
      let correction = output / slope
      let input = input - correction
      let tries = tries + 1
      if abs(correction) < 50e-6
        let result = input
        let tries = 8
      end
    end
  end
  if abs(result) > 0.5
    let failures = failures + 1
  end
  if code < 32
    let offset[code] = result
  else
    let searched = result
    let done = 1
  end
  let code = code + 1
end
alter vsearch dc = 0
alter vdiff dc = 0

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let rising = 0
let falling = 0
let largest = 0
let smallest = 1
let index = 0
while index < 31
  let step = offset[index + 1] - offset[index]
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
  let index = index + 1
end
let monotonic = 0
if rising = 31
  let monotonic = 1
end
if falling = 31
  let monotonic = 1
end
let max_step_mv = 1000 * largest
let min_step_mv = 1000 * smallest
let midscale = (offset[15] + offset[16]) / 2
let offset_mid_mv = 1000 * midscale
let offset_code0_mv = 1000 * offset[0]
let offset_code31_mv = 1000 * offset[31]
let reach_mv = 1000 * min(abs(offset[0] - midscale), abs(offset[31] - midscale))
let search_step_ratio = (offset[15] - searched) / (offset[16] - offset[15])

* transfer curve, one offset a code
let offset_code1_mv = 1000 * offset[1]
let offset_code2_mv = 1000 * offset[2]
let offset_code3_mv = 1000 * offset[3]
let offset_code4_mv = 1000 * offset[4]
let offset_code5_mv = 1000 * offset[5]
let offset_code6_mv = 1000 * offset[6]
let offset_code7_mv = 1000 * offset[7]
let offset_code8_mv = 1000 * offset[8]
let offset_code9_mv = 1000 * offset[9]
let offset_code10_mv = 1000 * offset[10]
let offset_code11_mv = 1000 * offset[11]
let offset_code12_mv = 1000 * offset[12]
let offset_code13_mv = 1000 * offset[13]
let offset_code14_mv = 1000 * offset[14]
let offset_code15_mv = 1000 * offset[15]
let offset_code16_mv = 1000 * offset[16]
let offset_code17_mv = 1000 * offset[17]
let offset_code18_mv = 1000 * offset[18]
let offset_code19_mv = 1000 * offset[19]
let offset_code20_mv = 1000 * offset[20]
let offset_code21_mv = 1000 * offset[21]
let offset_code22_mv = 1000 * offset[22]
let offset_code23_mv = 1000 * offset[23]
let offset_code24_mv = 1000 * offset[24]
let offset_code25_mv = 1000 * offset[25]
let offset_code26_mv = 1000 * offset[26]
let offset_code27_mv = 1000 * offset[27]
let offset_code28_mv = 1000 * offset[28]
let offset_code29_mv = 1000 * offset[29]
let offset_code30_mv = 1000 * offset[30]
let offset_code15_search_mv = 1000 * searched

if failures > 0
  echo "error: $&failures offset nulls not found"
else
  print monotonic max_step_mv min_step_mv reach_mv search_step_ratio
  print offset_mid_mv offset_code0_mv offset_code31_mv points
  print offset_code1_mv offset_code2_mv offset_code3_mv offset_code4_mv offset_code5_mv offset_code6_mv offset_code7_mv offset_code8_mv offset_code9_mv offset_code10_mv
  print offset_code11_mv offset_code12_mv offset_code13_mv offset_code14_mv offset_code15_mv offset_code16_mv offset_code17_mv offset_code18_mv offset_code19_mv offset_code20_mv
  print offset_code21_mv offset_code22_mv offset_code23_mv offset_code24_mv offset_code25_mv offset_code26_mv offset_code27_mv offset_code28_mv offset_code29_mv offset_code30_mv
  print offset_code15_search_mv
end
.endc
.end
