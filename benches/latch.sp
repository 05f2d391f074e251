latch testbench: decision time and sign at 0.1 mV
* =============================================================================
* latch.sp   StrongARM decision time and sign at 0.1 mV
* =============================================================================
.param cmhigh = {vdd - 0.6}
.param cmlow  = {vdd - 0.9}
.param big    = 5m
.param small  = 0.05m

* supply
vdd   vdd  0  {vdd}

* clock from a logic buffer, rising at 10, 72.5 and 135 ns
vck   ck   0  pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
xck   ck   0  0  vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* inputs through the preamp's 40 kOhm output resistance
* -10 mV sets a known state, then +0.1 mV and -0.1 mV must each flip it
vhp   hp   0  pwl(0 {cmhigh-big} 60n {cmhigh-big} 61n {cmhigh+small} 122n {cmhigh+small} 123n {cmhigh-small})
vhn   hn   0  pwl(0 {cmhigh+big} 60n {cmhigh+big} 61n {cmhigh-small} 122n {cmhigh-small} 123n {cmhigh+small})
vlp   lp   0  pwl(0 {cmlow-big}  60n {cmlow-big}  61n {cmlow+small}  122n {cmlow+small}  123n {cmlow-small})
vln   ln   0  pwl(0 {cmlow+big}  60n {cmlow+big}  61n {cmlow-small}  122n {cmlow-small}  123n {cmlow+small})
rhp   hp   hinp 40k
rhn   hn   hinn 40k
rlp   lp   linp 40k
rln   ln   linn 40k
* estimated wire load, preamp to latch
chp   hinp 0  8f
chn   hinn 0  8f
clp   linp 0  8f
cln   linn 0  8f

* latches at the two input common modes
xhigh hinp hinn clk houtp houtn vdd 0 latch
xlow  linp linn clk loutp loutn vdd 0 latch

* logic inputs as loads
xlh1  houtp 0 0 vdd vdd hq1 sky130_fd_sc_hd__inv_2
xlh2  houtn 0 0 vdd vdd hq2 sky130_fd_sc_hd__inv_2
xll1  loutp 0 0 vdd vdd lq1 sky130_fd_sc_hd__inv_2
xll2  loutn 0 0 vdd vdd lq2 sky130_fd_sc_hd__inv_2

.tran 5p 180n

* decision times, clock to the rising output
.meas tran high_rise_s trig v(clk) val={vdd/2} rise=1 td=70n  targ v(houtp) val={vdd/2} rise=1 td=70n
.meas tran high_fall_s trig v(clk) val={vdd/2} rise=1 td=130n targ v(houtn) val={vdd/2} rise=1 td=130n
.meas tran low_rise_s  trig v(clk) val={vdd/2} rise=1 td=70n  targ v(loutp) val={vdd/2} rise=1 td=70n
.meas tran low_fall_s  trig v(clk) val={vdd/2} rise=1 td=130n targ v(loutn) val={vdd/2} rise=1 td=130n

* held decisions, late in each reset phase
.meas tran h1 find v(houtp) at=70n
.meas tran h2 find v(houtp) at=132n
.meas tran h3 find v(houtp) at=178n
.meas tran l1 find v(loutp) at=70n
.meas tran l2 find v(loutp) at=132n
.meas tran l3 find v(loutp) at=178n

* wrong signs and the slowest decision
.meas tran wrong_decisions param='(h1 > vdd/2) + (h2 < vdd/2) + (h3 > vdd/2) + (l1 > vdd/2) + (l2 < vdd/2) + (l3 > vdd/2)'
.meas tran decision_ns     param='1e9 * max(max(high_rise_s, high_fall_s), max(low_rise_s, low_fall_s))'
.end
