* =============================================================================
* switch_driver.sp   MSB bottom-plate driver current and settling
* =============================================================================
.include $ROOT/spice/cdac.spice

* supplies, vref through 20 Ohm with no decoupling
vdd   vdd   0  dc {vdd}
vrefs vrefs 0  dc {vref}
rref  vrefs vref 20

* static drive: d and en high, output held at 0.6 V and 0 V
* These two take vref straight from the source, so the gate drive is 1.2 V.
vdc   dcs   0  dc {vdd}
rdc   dcs   dchi 50
vhold hold  0  dc 0.6
vzero zero  0  dc 0
xdch  hold  dchi dchi vrefs vdd 0 cdac_driver units=512
xdcz  zero  dchi dchi vrefs vdd 0 cdac_driver units=512

* MSB test step into the array
* All plates are at ground. The top switch charges its booster until 5 ns,
* holds the top plates at vref until 100 ns, and d of b9 rises at 150 ns.
vtop  tops  0  pulse(0 {vdd} 5n 0.5n 0.5n 95n 2u)
rtop  tops  top 50
vd9   d9s   0  pulse(0 {vdd} 150n 0.5n 0.5n 1u 2u)
rd9   d9s   d9 50
ven   ens   0  dc {vdd}
ren   ens   en 50
vlow  lows  0  dc 0
rlow  lows  dlow 50

xd9 b9 d9   en vref vdd 0 cdac_driver units=512
xd8 b8 dlow en vref vdd 0 cdac_driver units=256
xd7 b7 dlow en vref vdd 0 cdac_driver units=128
xd6 b6 dlow en vref vdd 0 cdac_driver units=64
xd5 b5 dlow en vref vdd 0 cdac_driver units=32
xd4 b4 dlow en vref vdd 0 cdac_driver units=16
xd3 b3 dlow en vref vdd 0 cdac_driver units=8
xd2 b2 dlow en vref vdd 0 cdac_driver units=4
xd1 b1 dlow en vref vdd 0 cdac_driver units=2
xd0 b0 dlow en vref vdd 0 cdac_driver units=1
xdd bd dlow en vref vdd 0 cdac_driver units=1
xarp topp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac
xarn topn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac
xtop topp topn vref top vdd 0 top_switch

.tran 0.1n 250n
.meas tran msb_current_a     find i(vhold) at=50n
.meas tran msb_current_0v_a  find i(vzero) at=50n
.meas tran msb_current_ua    param='1e6*msb_current_a'
.meas tran msb_current_0v_ua param='1e6*msb_current_0v_a'
.meas tran msb_settle_ns trig v(d9) val={vdd/2} rise=1 targ v(b9) val={vref-1.17e-3} rise=1
.meas tran msb_settle_top_ns trig v(d9) val={vdd/2} rise=1 targ v(topp) val={vref+0.3} rise=1
.meas tran top_plate_v find v(topp) at=240n
.end
