# Top switch's booster left empty through reset

With the first conversion after reset strobed, a run at ss_cold whose sample-switch boosters started empty converted +0.590625 V to 737 and -0.590625 V to 286 on the first conversion (ideal 764 and 260), while +1.19 V and -1.19 V converted to 1019 and 4. The same first conversions from the operating point gave 763 and 259. The top switch's booster takes both boost and on from top, and reset held top high, so its capacitor was never charged in reset. The operating point left it at 0.58 V and the top switch's gate at 1.60 V, which at ss_cold barely turns on an nfet passing vref. In the same operating point the N bottom plates sat at 0.32 to 0.47 V against an input of 0.30 V, because the empty sample boosters left their gates at 0.69 V. The top plates were not saved, so the rest is inferred: the plates moved as the bottom plates settled once the gates came up, and the weakly held top plates had not returned to vref by the first sampling instant.
Fix: the logic holds top low in reset, so the top switch's booster charges with the others, and raises it on the edge that stands for 15.0 of the first conversion. From empty capacitors on all three boosters the same four inputs converted to 763, 259, 1019 and 4, and every capacitor reached 99% of vdd within 7.7 ns.
A second fault followed from that fix. With top low and sample high in reset, the top plates were open while the bottom plates tracked the input, so an input that moved during reset moved the top plates with it, about one to one. From vref, a full-scale step of one input (0 to 1.2 V) would take its top plate toward 2.4 V, past the 1.98 V limit of the top switch and the preamplifier inputs. This was found by reading the logic against the array, not in a run.
Fix: reset also holds sample low, so the drivers are enabled and hold the bottom plates in the MSB test state, the state of every conversion, and the open top plates stay within the range of a conversion whatever the input does. Sample rises with top at 15.0 of the first conversion. From empty capacitors the same four inputs again converted to 763, 259, 1019 and 4 at every corner, and the capacitors reached 99% of vdd within 3.3 to 7.4 ns (`CONVERTER_FIRST=empty signoff sim signoff/pon_trim.toml converter --corner C`, commit 287fcf5, extracted comparator).
