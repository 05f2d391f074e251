replica: gm replica bias point and unit current at code 15
* =============================================================================
* replica.sp   gm replica drains, compression and unit current
* =============================================================================
* Schematic only: the figures are read from device names, which an extracted
* netlist renumbers.
.include $ROOT/spice/comparator.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vrefsrc   vref_s  0       {vref}
rref      vref_s  vref    50
ibias     vdd     ibias   10u

* -----------------------------------------------------------------------------
* Shorted input at the top-plate common mode, latch in reset
* -----------------------------------------------------------------------------
rinp      vref    inp     1k
rinn      vref    inn     1k
vclk      clk_s   0       0
rclk      clk_s   clk     1k

* -----------------------------------------------------------------------------
* Code 15 and search low, 1 kOhm drivers
* -----------------------------------------------------------------------------
vhigh     high_s  0       {vdd}
vlow      low_s   0       0
rhigh     high_s  high    1k
rlow      low_s   low     1k

xcmp inp inn clk high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low low low outp outn vref ibias vdd 0 comparator
cloadp    outp    0       5f
cloadn    outn    0       5f

* -----------------------------------------------------------------------------
* Replica figures
* -----------------------------------------------------------------------------
* gm at the mean current is interpolated on log scales between the two sides,
* which is exact for gm in any power of the drain current.
.control
op
let vds_p = v(xcmp.xtrim.dp) - v(xcmp.xtrim.tail)
let vds_n = v(xcmp.xtrim.dn) - v(xcmp.xtrim.tail)
let current_high = 0
let current_low = 0
let gm_high = 0
let gm_low = 0
foreach finger a b c d e f g h
  let current_high = current_high + @m.xcmp.xtrim.xrp{$finger}.msky130_fd_pr__nfet_01v8[id]
  let current_low = current_low + @m.xcmp.xtrim.xrn{$finger}.msky130_fd_pr__nfet_01v8[id]
  let gm_high = gm_high + @m.xcmp.xtrim.xrp{$finger}.msky130_fd_pr__nfet_01v8[gm]
  let gm_low = gm_low + @m.xcmp.xtrim.xrn{$finger}.msky130_fd_pr__nfet_01v8[gm]
end
let current_mid = (current_high + current_low) / 2
let gm_mid = exp(ln(gm_low) + ln(gm_high / gm_low) * ln(current_mid / current_low) / ln(current_high / current_low))
let split = v(xcmp.xtrim.gp) - v(xcmp.xtrim.gn)
let unit_sum = 0
foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let unit_sum = unit_sum + @m.xcmp.xtrim.xu{$unit}.msky130_fd_pr__nfet_01v8[id]
end

let replica_vds_p_v = vds_p
let replica_vds_n_v = vds_n
let replica_drain_split_mv = 1000 * (vds_p - vds_n)
let replica_tail_v = v(xcmp.xtrim.tail)
let replica_split_mv = 1000 * split
let replica_compression = (current_high - current_low) / (gm_mid * split)
let unit_na = 1e9 * unit_sum / 31
let unit_ratio = 69 * (unit_sum / 31) / (gm_mid * split)
let unit_drain_v = v(xcmp.xtrim.s1)
if current_low > 0
  print replica_vds_p_v replica_vds_n_v replica_drain_split_mv replica_tail_v replica_split_mv
  print replica_compression unit_na unit_ratio unit_drain_v
else
  echo "error: replica operating point not found"
end
.endc
.end
