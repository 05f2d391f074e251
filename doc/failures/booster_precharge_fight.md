# Bottom-plate lift fights the discharge before the boost

In the usual bootstrap the nfet that lifts the capacitor's bottom plate to vin is gated by the boosted output. With an unboosted phase, the output sits at vdd while the discharge nfet still holds the bottom plate at vss, so vin is shorted to vss through the two devices and the output is partly boosted. This was found while drawing up the booster and was never simulated in that form.
Fix: the lift nfet and the charge pfet are gated by a separate follow node, a copy of the output stage driven by boost, so the lift conducts only once boost is high.
