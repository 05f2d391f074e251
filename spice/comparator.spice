* =============================================================================
* comparator.spice   preamplifier, StrongARM latch and trim DAC
* =============================================================================
.subckt comparator inp inn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 search outp outn vref ibias vdd vss

* preamplifier
xpre inp inn pop pon ibias vdd vss preamp

* trim injection at the preamplifier output
xtrim pop pon t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 search vref ibias vdd vss trim_dac

* latch
xlat pop pon clk outp outn vdd vss latch

* estimated wire loads, preamp to latch and trim DAC
cwp pop vss 8f
cwn pon vss 8f
.ends
