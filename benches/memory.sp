memory: comparator threshold 31 ns after a 0.6 V residue of either sign
* =============================================================================
* memory.sp   threshold shift after a large residue
* =============================================================================
.include $ROOT/spice/comparator.spice
* KLU is faster than the sparse solver; the deck runs no .noise
.option method = gear klu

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
* vtest holds the first residue until the latch resets at 33.45 ns, then
* steps to the test value, which has 31 ns before the second decision. The
* control section rewrites both levels for every run. The 1.5 pF loads make
* the step settle with a 1.5 ns time constant, slower than the top plates of
* the converter at ss_cold (about 1 ns after a bit change), so the old residue
* is still at the preamplifier when the equaliser releases.
vcommon   cm      0       {vref}
vtest     vd      vx      pulse(0.6 0 33.5n 1n 1n 1u 2u)
vnull     vx      0       0
einp      inp_s   cm      vd   0   0.5
einn      inn_s   cm      vd   0  -0.5
rinp      inp_s   inp     1k
rinn      inn_s   inn     1k
cinp      inp     0       1.5p
cinn      inn     0       1.5p

* -----------------------------------------------------------------------------
* Clock from a logic buffer, 16 MHz, rising at 2 and 64.5 ns
* -----------------------------------------------------------------------------
vclock    ck      0       pulse(0 {vdd} 2n 0.2n 0.2n 31.05n 62.5n)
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
* Reference and shifted thresholds at one trim code
* -----------------------------------------------------------------------------
* pon_trim/memory_bench.py runs the deck once for each of codes 0, 15 and 31
* and sets trim_code, so a run holds no estimate from another code. Each
* threshold is found on the second decision from an estimate: the decision
* there gives the side, steps that double from the first one go that way
* until the decision changes, and the last step's bracket is halved to
* 15.6 uV. The steps start at 62.5 uV, or at a 32nd of an estimated shift
* where that is larger. The reference has its first comparison at the test
* value itself. The trim step at the decision is about 3.4% larger than
* between DC nulls, so the reference is estimated as the DC null times
* 1.034. The shift after +0.6 V has no estimate and starts with 0.25 mV
* steps, and the one after -0.6 V is estimated as minus it. A step beyond
* 64 mV of the estimate, or a decision or null not read, voids the figure.
.csparam code = {trim_code}

.control
set store = $curplot
set timestep = 250p
let supply = 0
let first = 0
let center = 0
let null = 0
let low = 0
let high = 0
let probe = 0
let inner = 0
let direction = 0
let size = 0
let first_above = 0
let held = 0
let reference = 0
let ratio = 1.034
let shift = 0
let shift_pos = 0
let failures = 0
let decisions = 0
let resolution = 0.002 / 128
let wide = 16 * resolution
let narrow = 4 * resolution
let span = 0.064
let phase = 0
let steps = 0
let above = 0
let middle = 0
let shift_mv = 0
let shift_pos_mv = 0
let shift_neg_mv = 0
let reference_mv = 0

op
let {$store}.supply = v(vdd)
destroy $curplot
setplot $store

* trim lines
alter vlow dc = 0
alter vhigh dc = 0
if code > 0
  alter vlow dc = $&supply
end
if code = 31
  alter vhigh dc = $&supply
end

* DC null with the latch in reset
alter @vtest[pulse] = [ 0 0 33.5n 1n 1n 1u 2u ]
dc vnull -0.04 0.04 0.002
let null = 1
meas dc null when v(xcmp.pop)=v(xcmp.pon)
let {$store}.null = null
destroy $curplot
setplot $store
if abs(null) > 0.04
  let failures = failures + 1
end

* reference, then the two signs of the first residue
foreach sign 0 1 -1
  let first = 0.6 * $sign
  let size = narrow
  if $sign = 0
    let center = ratio * null
  end
  if $sign = 1
    let center = reference
    let size = wide
  end
  if $sign = -1
    let center = reference - shift_pos
  end

  * Snap the estimate to the 15.6 uV grid, so that every probe and bracket
  * end lies on it and a threshold does not move with its estimate.
  let center = resolution * floor(center / resolution + 0.5)

  * an estimated shift is trusted to about 3% of itself
  if $sign = -1
    while size < abs(center - reference) / 32
      let size = 2 * size
    end
  end
  let probe = center
  let phase = 0
  let steps = 0
  while phase < 3
    if $sign = 0
      let first = probe
    end
    alter @vtest[pulse] = [ $&first $&probe 33.5n 1n 1n 1u 2u ]
    tran $timestep 76n
    let held = -1
    meas tran held find v(outp) at=75n
    let {$store}.held = held
    destroy $curplot
    setplot $store
    let decisions = decisions + 1
    let steps = steps + 1
    if held < -0.5
      let failures = failures + 1
      let phase = 3
    end
    let above = 0
    if held > supply / 2
      let above = 1
    end

    * halving, stepping outward, or the side from the estimate
    if phase = 2
      if above = 1
        let high = probe
      else
        let low = probe
      end
    end
    if phase = 1
      if above = first_above
        let inner = probe
        let size = 2 * size
        let probe = inner + direction * size
        if abs(probe - center) > span
          let failures = failures + 1
          let phase = 3
        end
      else
        let low = inner
        let high = probe
        if direction < 0
          let low = probe
          let high = inner
        end
        let phase = 2
      end
    end
    if phase = 0
      let first_above = above
      let direction = 1 - 2 * above
      let inner = center
      let probe = center + direction * size
      let phase = 1
    end
    if phase = 2
      let probe = (low + high) / 2
      if high - low < 1.001 * resolution
        let phase = 3
      end
    end
    if steps > 40
      let failures = failures + 1
      let phase = 3
    end
  end
  let middle = (low + high) / 2

  * figures by sign
  if $sign = 0
    let reference = middle
    let reference_mv = 1000 * reference
  else
    let shift = middle - reference
    if abs(shift) > shift_mv / 1000
      let shift_mv = 1000 * abs(shift)
    end
  end
  if $sign = 1
    let shift_pos = shift
    let shift_pos_mv = 1000 * shift
  end
  if $sign = -1
    let shift_neg_mv = 1000 * shift
  end
end

if failures > 0
  echo "error: $&failures memory measures failed or a threshold was not bracketed within 64 mV"
else
  print code
  print reference_mv shift_pos_mv shift_neg_mv
  print shift_mv decisions
end
.endc
.end
