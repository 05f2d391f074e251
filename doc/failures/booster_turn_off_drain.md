# Booster turn-off drains the capacitor through the pass pfet

At turn-off the output pull-down started while the pass pfet was still held on by xhold, whose gate was the slow output line, so the capacitor top was dragged 0.51 V below vdd and forward-biased the charge pfet's drain junction (test_device_voltage, hold_1v2, ff_cold, schematic).
Fix, partial: xhold is gated by follow, a release path (xbreak on onc, xbreak2 on follow) turns the pass pfet off, and the pull-down waits two inverters. onc is on referred to cbot, so the release pfet never sees more than the capacitor voltage.
The same case now drops ctop 0.27 V below vdd in the sample booster and 0.34 V in the top booster, still over the 0.3 V junction limit in the top booster. cbot still undershoots vss by 0.1 V as boost falls, which gives 2.08 V on xdisch and on the onc inverter. The follow node, which releases xbreak2 and xhold, falls about 0.3 ns after boost and is the next thing to speed up.
