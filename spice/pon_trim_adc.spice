* =============================================================================
* pon_trim_adc.spice   top level of the pon-trim SAR ADC
* =============================================================================
.subckt pon_trim_adc vinp vinn clk rst_n trim4 trim3 trim2 trim1 trim0 trim_search
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vref ibias vdd vss

* conversion control
xlogic clk rst_n decision top sample boost enable compare
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss sar_logic

* trim decoder
xdecoder trim4 trim3 trim2 trim1 trim0 line31 line30 line29 line28 line27 line26 line25 line24 line23 line22 line21 line20 line19 line18 line17 line16 line15 line14 line13 line12 line11 line10 line9 line8 line7 line6 line5 line4 line3 line2 line1 vdd vss trim_decoder

* control buffers
* The latch clock and the 22 driver enables are heavy loads for the logic's
* own cells, so kit buffers take them.
xbufclk compare vss vss vdd vdd latch_clk sky130_fd_sc_hd__buf_4
xbufen  enable  vss vss vdd vdd enable_buf sky130_fd_sc_hd__buf_4
xbufsr  trim_search vss vss vdd vdd search sky130_fd_sc_hd__buf_1

* sampling switches
xswp vinp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd sample boost vdd vss sample_switch
xswn vinn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd sample boost vdd vss sample_switch
xtop topp topn vref top vdd vss top_switch

* capacitor arrays
xcdacp topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd cdac
xcdacn topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd cdac

* bottom-plate drivers
* The dummy units stay at ground on the P side and at vref on the N side, so
* the two arrays always hold 1024 units between them at vref.
xdrp9 bp9 dp9 enable_buf vref vdd vss cdac_driver units=512
xdrp8 bp8 dp8 enable_buf vref vdd vss cdac_driver units=256
xdrp7 bp7 dp7 enable_buf vref vdd vss cdac_driver units=128
xdrp6 bp6 dp6 enable_buf vref vdd vss cdac_driver units=64
xdrp5 bp5 dp5 enable_buf vref vdd vss cdac_driver units=32
xdrp4 bp4 dp4 enable_buf vref vdd vss cdac_driver units=16
xdrp3 bp3 dp3 enable_buf vref vdd vss cdac_driver units=8
xdrp2 bp2 dp2 enable_buf vref vdd vss cdac_driver units=4
xdrp1 bp1 dp1 enable_buf vref vdd vss cdac_driver units=2
xdrp0 bp0 dp0 enable_buf vref vdd vss cdac_driver units=1
xdrpd bpd vss enable_buf vref vdd vss cdac_driver units=1
xdrn9 bn9 dn9 enable_buf vref vdd vss cdac_driver units=512
xdrn8 bn8 dn8 enable_buf vref vdd vss cdac_driver units=256
xdrn7 bn7 dn7 enable_buf vref vdd vss cdac_driver units=128
xdrn6 bn6 dn6 enable_buf vref vdd vss cdac_driver units=64
xdrn5 bn5 dn5 enable_buf vref vdd vss cdac_driver units=32
xdrn4 bn4 dn4 enable_buf vref vdd vss cdac_driver units=16
xdrn3 bn3 dn3 enable_buf vref vdd vss cdac_driver units=8
xdrn2 bn2 dn2 enable_buf vref vdd vss cdac_driver units=4
xdrn1 bn1 dn1 enable_buf vref vdd vss cdac_driver units=2
xdrn0 bn0 dn0 enable_buf vref vdd vss cdac_driver units=1
xdrnd bnd vdd enable_buf vref vdd vss cdac_driver units=1

* comparator
* The decision is outn, high when the input is above the threshold, because
* bottom-plate sampling puts the larger input on the lower top plate.
xcmp topp topn latch_clk line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31 search outp decision vref ibias vdd vss comparator

* estimated wire loads
cwen    enable_buf vss 60f   $ estimated wire load, enable to 22 drivers
cwclk   latch_clk  vss 15f   $ estimated wire load, latch clock
cwdec   decision   vss 10f   $ estimated wire load, decision to the logic
cwsamp  sample     vss 20f   $ estimated wire load, sample to both switches
cwboost boost      vss 20f   $ estimated wire load, boost to both switches
cwtop   top        vss 10f   $ estimated wire load, top switch control
.ends
