# Device-voltage check still fails at ff_cold

test_device_voltage fails in all five cases at ff_cold (schematic) and stays a strict expected failure. The switch and driver pfets on the bottom plates are no longer over the limit (1.62 V at most, plate_turn_off_undershoot.md), and no junction is forward-biased by more than 0.133 V (xcharge of the top booster). What remains is logic at the rails. The table gives the devices over 1.98 V for at least 100 ps in each case and the worst of them, as the test reports them.

| case | devices over | worst device | worst level |
|---|---|---|---|
| hold_0v | 270 | xsw.xboost.xstart (Vgs) | 1.9983 V |
| hold_1v2 | 270 | xtop.xboost.xoncp (Vgd) | 1.9975 V |
| midscale | 270 | xtop.xboost.xoncn (Vgd) | 1.9974 V |
| step_down | 282 | xtop.xboost.xoncp (Vgd) | 1.9978 V |
| step_up | 271 | xtop.xboost.xoncn (Vgd) | 1.9974 V |

About 55 to 60 devices of each case are over by less than 1 mV, and the rest by 1 to 18.3 mV. Every one of them follows an edge of the bench's logic inputs (sample, boost, top, en and the data inputs at 15.0, 15.5, 4.0, 4.3, 4.5 and 4.55). The driver output nfets on the plates are among them, at up to 1.9852 V, because their gates overshoot vdd as en rises while the array pulls some plates 30 mV below ground on the way to the MSB test state.

## 1 Cause

The bench drives the logic inputs from sources with 0.5 ns edges through 50 Ohm. A gate whose input is such an edge holds its output past the rail until the input reaches the threshold of the device that takes the output over, because the input's gate-drain and channel charge flow into an output that only the turning-off device holds. At ff_cold that takes the input to 0.65 to 0.73 V, so the output stays past vdd for 165 to 185 ps. One inverter on such an edge, swept from 0.42/0.42 um to 4/4 um (pfet/nfet) with and without 20 fF of load, held 10.5 to 23.9 mV past vdd for 100 ps at every size, so sizing cannot close it. The same edges push nodes that do not switch past their rail (the inner node of the NOR stack, 13.8 mV), and such a node returns exponentially, so it stays past the rail for many time constants after the edge.

Two properties of the check bind any circuit as well. The supply reads 1.9800000000000002 V in the raw file, one floating-point step above the 1.98 V limit, and the bench's logic inputs settle up to 7.5e-15 V past their rails. A device with its gate on an input at one rail and its source on the other (xenn with en high, xonp of the top booster with top low) is therefore over the limit with no overshoot at all. The check also expects exactly 328 MOSFETs, so a dummy switch or a clamp cannot be added without changing that count in the test.

## 2 Open items

Closing the check needs either first stages on the logic inputs whose outputs stop short of the rails, as the nfet followers now do for the pfet gates, or input edges as fast as the logic's own buffers give. The comparison against the rail itself needs a decision on the floating-point step.
