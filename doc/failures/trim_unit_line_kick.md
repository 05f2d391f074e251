# Unit gate line kicked by a saturating comparison

With the higher-gain preamplifier a full-scale comparison pulled one output to 0.10 V at ss_hot. The pair and every unit sink on that side went into triode, and when the output came back their channel charge lifted the shared unit gate line by 12.5 mV, which recovers over about 45 ns. Bisected 31 ns after a full-scale comparison, the threshold moved by -3.84 mV at code 0 and by more than +4 mV at code 31, against -0.18 mV at code 15, where the two sides cancel (benches/unit_line.sp, ss_hot, schematic).
The steering switch gates now swing between vss and vref instead of vss and vdd, so the on switch works as a cascode and holds its sink's drain at 0.36 to 0.50 V. That alone left -2.98 and +3.26 mV, because a sink still follows an output that falls to 0.1 V.
A pair of diode-connected 2/0.5 nfets between the preamplifier outputs now limits the swing to about 0.9 V, which keeps the low output near 0.45 V and the sinks in saturation. A 1.0 V switch gate rail from the replica divider first left the sink drains at 0.20 V at ss_cold and the unit current 4% below its ratio at the other corners, so the rail is vref.
