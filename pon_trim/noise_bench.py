# =============================================================================
# noise_bench.py   comparator input-referred noise from .noise
# =============================================================================
import math
import os
import sys
from pathlib import Path

from pon_trim import noise, spice, trim, trim_bench

# Method. ngspice has no periodic noise analysis and its devices are silent in
# transient, so both shares are estimates from .noise at fixed bias points.
# Decision point: from the trim bench's transient with the converter's timing,
# the first comparison of a conversion (one evaluation before it, reset on
# the falling edge between them), read at the rising edge of the evaluation
# that counts. A_dec is the output difference that the preamplifier has built
# there over its input, used in place of the DC gain A for both shares. V_dec
# is the latch's input common mode there, which the pull-ups of the equaliser
# leave 0.25 to 0.4 V above the DC output common mode.
# Preamplifier: differential output noise of the comparator with the latch in
# reset and the trim at midscale, integrated from F_LOW up to ten times the
# preamplifier's pole, divided by A_dec squared. Once the outputs are
# equalised between decisions, the output noise at the decision is below this
# steady-state figure, so the share is an upper bound.
# Latch: .noise on its input pair with its inputs at V_dec and the clock high,
# input pair drains held at their mean over the integration phase and the
# cross-coupled pair at its trip point, referred to the latch input by ngspice
# and integrated from F_LOW to 1 / (2 T_int). T_int runs from the clock edge
# until the latch outputs fall one pfet threshold below vdd, taken from a
# transient at the same corner and V_dec, the shorter of the two input signs.
# The latch share is divided by A_dec. Both shares add by the Friis formula.

METHOD = (
    "method: estimate from .noise, ngspice has no periodic noise analysis",
    "method: A_dec = preamp output at the decision over its input, from a transient "
    "with the converter's timing (16 MHz latch clock, second evaluation); "
    "both shares use A_dec, not the DC gain A",
    "method: preamp output noise to ten times its pole, divided by A_dec squared, "
    "an upper bound once the outputs are equalised between decisions",
    "method: latch input noise at evaluation bias with its inputs at the common mode "
    "of the decision edge (same transient), cross pair at trip point, "
    "over 1 / (2 T_int) with T_int from a transient, divided by A_dec",
    "method: input = sqrt(preamp^2 + (latch / A_dec)^2)",
)

F_LOW = 1e3
F_HIGH = 1e11
POINTS = 20
POLE_SPAN = 10
INPUT_STEP = 0.1e-3
SOURCE_OHMS = 40e3
TRIM_CODE = 15
DRIVE_STEP = 0.01


def title_and_includes(title, header, netlist, root, comparator=False):
    lines = [title, f".include {header}", f".include {netlist}"]
    if comparator:
        lines.append(f".include {root / 'spice' / 'comparator.spice'}")
    # KLU breaks .noise, so every deck asks for the sparse solver
    lines.append(".options sparse")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def preamp_deck(header, netlist, root):
    """Comparator in reset: bias, differential gain and output noise."""
    trims = " ".join("hi" if index <= TRIM_CODE else "0" for index in range(1, 32))
    return title_and_includes("noise bench: preamplifier", header, netlist, root, True) + f"""
* supplies, bias and midscale trim code, search low
vdd    vdd  0     {{vdd}}
vhi    hi   0     {{vdd}}
* vref through a 10 Ohm source
vref   vrs  0     {{vref}}
rref   vrs  vref  10
ibias  vdd  ibias 10u
vclk   clk  0     0

* inputs through a noiseless 1 kOhm, since the top plates add no noise of
* their own while the comparator decides
vcm    cm   0     {{vref}}
vin    src  cm    dc 0 ac 1
rinp   src  inp   1k noisy=0
rinn   cm   inn   1k noisy=0

xc inp inn clk {trims} 0 outp outn vref ibias vdd 0 comparator
cop    outp 0     5f
con    outn 0     5f

.control
op
let out_cm_v = (v(xc.pop) + v(xc.pon)) / 2
print out_cm_v
ac dec {POINTS} {F_LOW:g} {F_HIGH:g}
let gain_mag = mag(v(xc.pop) - v(xc.pon))
wrdata preamp_gain.txt gain_mag
noise v(xc.pop, xc.pon) vin dec {POINTS} {F_LOW:g} {F_HIGH:g}
setplot noise1
wrdata preamp_noise.txt onoise_spectrum
.endc
.end
"""


def trip_deck(header, netlist, root, common_mode):
    """Latch clocked with equal inputs and sp shorted to sn, plus a pfet threshold."""
    return title_and_includes("noise bench: latch trip point", header, netlist, root) + f"""
vdd    vdd  0     {{vdd}}
vclk   clk  0     {{vdd}}
vcm    cm   0     {common_mode:.6g}
xl cm cm clk outp outn vdd 0 latch

* sp and sn tied, so the cross-coupled pair sits at its trip point
vshort xl.sp xl.sn 0

* threshold of a cross pair pfet at 0.1 uA a square
xvt    dvt  dvt   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivt    dvt  0     1.333u

.control
op
let trip_v = v(xl.sp)
let pfet_vt_v = v(vdd) - v(dvt)
let short_a = i(vshort)
print trip_v pfet_vt_v short_a
alter vshort dc = {DRIVE_STEP:g}
op
let short_b = i(vshort)
print short_b
.endc
.end
"""


def integration_deck(header, netlist, root, common_mode, level, vdd):
    """One clock edge into two latches driven with opposite 0.1 mV inputs."""
    half = INPUT_STEP / 2
    return title_and_includes("noise bench: latch integration time", header, netlist, root) + f"""
vdd    vdd  0     {{vdd}}
vck    ck   0     pulse(0 {{vdd}} 1n 0.1n 0.1n 10n 20n)
rck    ck   clk   200

* inputs through the preamp's output resistance
vap    ap   0     {common_mode + half:.9g}
van    an   0     {common_mode - half:.9g}
vbp    bp   0     {common_mode - half:.9g}
vbn    bn   0     {common_mode + half:.9g}
rap    ap   ainp  {SOURCE_OHMS:g}
ran    an   ainn  {SOURCE_OHMS:g}
rbp    bp   binp  {SOURCE_OHMS:g}
rbn    bn   binn  {SOURCE_OHMS:g}
* estimated wire load, preamp to latch
cap    ainp 0     8f
can    ainn 0     8f
cbp    binp 0     8f
cbn    binn 0     8f

xa ainp ainn clk aoutp aoutn vdd 0 latch
xb binp binn clk boutp boutn vdd 0 latch

.control
tran 1p 4n
let acm  = (v(xa.sp) + v(xa.sn)) / 2
let bcm  = (v(xb.sp) + v(xb.sn)) / 2
let axcm = (v(xa.xp) + v(xa.xn)) / 2
let bxcm = (v(xb.xp) + v(xb.xn)) / 2
meas tran clock_edge_s when v(clk)={vdd / 2:.6g} rise=1
meas tran a_end_s when acm={level:.6g} fall=1
meas tran b_end_s when bcm={level:.6g} fall=1
meas tran a_drain_v avg axcm from=$&clock_edge_s to=$&a_end_s
meas tran b_drain_v avg bxcm from=$&clock_edge_s to=$&b_end_s
print a_drain_v b_drain_v
.endc
.end
"""


HELD = ("sp", "sn", "xp", "xn")


def drive_checks(trip, drain):
    """Control lines that read each held net's source current, then step it."""
    lines = []
    for net in HELD:
        level = trip if net.startswith("s") else drain
        lines += [
            "op",
            f"let drive_{net}_a = i(v{net})",
            f"print drive_{net}_a",
            f"alter v{net} dc = {level + DRIVE_STEP:.6g}",
            "op",
            f"let drive_{net}_b = i(v{net})",
            f"print drive_{net}_b",
            f"alter v{net} dc = {level:.6g}",
        ]
    return "\n".join(lines)


def latch_noise_deck(header, netlist, root, common_mode, trip, drain):
    """Latch input-referred noise with its inner nodes held at the evaluation bias."""
    return title_and_includes("noise bench: latch noise", header, netlist, root) + f"""
vdd    vdd  0     {{vdd}}
vclk   clk  0     {{vdd}}
vcm    cm   0     {common_mode:.6g}
vin    inp  cm    dc 0 ac 1
xl inp cm clk outp outn vdd 0 latch

* cross-coupled pair at its trip point, input pair drains at their mean
* over the integration phase
vsp    xl.sp 0    {trip:.6g}
vsn    xl.sn 0    {trip:.6g}
vxp    xl.xp 0    {drain:.6g}
vxn    xl.xn 0    {drain:.6g}

* drain currents sensed as voltages
hxp    sensep 0   vxp 1k
hxn    sensen 0   vxn 1k

.control
noise v(sensep, sensen) vin dec {POINTS} {F_LOW:g} {F_HIGH:g}
setplot noise1
wrdata latch_noise.txt inoise_spectrum

* plots are numbered in order, so the checks come after the noise run
{drive_checks(trip, drain)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def condition():
    """Supply and temperature of the corner, as signoff hands them to the bench."""
    values = []
    for key in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        text = os.environ.get(key)
        if not text:
            raise spice.SimulationError(f"{key} is not set; run this bench through signoff")
        values.append(float(text))
    return tuple(values)


def decision_point(header, netlist, folder, root, vdd, temp, bench=None):
    """Gain reached at the first comparison's decision, DC gain and latch input common mode.

    The preamplifier outputs are read at the rising edge of the evaluation
    that counts, twice about the null as the trim bench's secant reads them,
    at code TRIM_CODE. A trim bench already loaded with the same header and
    netlist can be given, and is left at that code.
    """
    bench = bench or trim_bench.TrimBench(header, netlist, folder, root)
    bench.set_code(TRIM_CODE)
    bench.set_search(False)
    bench.set_history(trim_bench.FIRST)
    bench.set_condition(vdd, temp)
    null, gain = bench.null()
    reads = []

    def output_at(differential):
        bench.set_input(differential)
        bench.transient(trim_bench.decision_edge(trim_bench.FIRST))
        pair = (bench.session.last("xcmp.pop"), bench.session.last("xcmp.pon"))
        bench.session.command("destroy all")
        reads.append(pair)
        return pair[0] - pair[1]

    _, reached = trim.secant(output_at, null, trim_bench.DECISION_DELTA)
    bench.session.flush()
    common_mode = noise.decision_common_mode(reads, vdd)
    return noise.reached_gain(reached, gain), gain, common_mode


def preamp_share(header, netlist, folder, root, vdd):
    """Preamplifier DC gain, pole and output noise to ten times the pole, in V rms."""
    log = spice.batch(preamp_deck(header, netlist, root), folder, "preamp")
    dc_common_mode = noise.between_rails("preamplifier output",
                                         spice.figure(log, "out_cm_v"), vdd)
    freqs, gains = noise.read_columns(Path(folder) / "preamp_gain.txt")
    gain = gains[0]
    pole = noise.pole_frequency(freqs, gains)
    freqs, density = noise.read_columns(Path(folder) / "preamp_noise.txt")
    return {"gain": gain, "pole": pole, "out_cm_v": dc_common_mode,
            "output": noise.band_rms(freqs, density, F_LOW, POLE_SPAN * pole)}


def latch_share(header, netlist, folder, root, vdd, common_mode):
    """Latch trip point, integration time and own input noise at the decision's common mode."""

    # trip point and integration time
    log = spice.batch(trip_deck(header, netlist, root, common_mode), folder, "trip")
    trip = noise.driven("sp and sn tied", spice.figure(log, "trip_v"), vdd,
                        spice.figure(log, "short_a"), spice.figure(log, "short_b"))
    threshold = spice.figure(log, "pfet_vt_v")
    level = vdd - threshold
    log = spice.batch(integration_deck(header, netlist, root, common_mode, level, vdd),
                      folder, "integration")
    edge = spice.figure(log, "clock_edge_s")
    times = {"a": spice.figure(log, "a_end_s") - edge, "b": spice.figure(log, "b_end_s") - edge}
    integration = noise.shortest(times.values())
    side = "a" if times["a"] == integration else "b"
    drain = noise.between_rails("xp and xn", spice.figure(log, f"{side}_drain_v"), vdd)

    # noise, after each held net is seen to be in the circuit
    log = spice.batch(latch_noise_deck(header, netlist, root, common_mode, trip, drain),
                      folder, "latch")
    for net in HELD:
        level = trip if net.startswith("s") else drain
        noise.driven(net, level, vdd, spice.figure(log, f"drive_{net}_a"),
                     spice.figure(log, f"drive_{net}_b"))
    freqs, density = noise.read_columns(Path(folder) / "latch_noise.txt")
    own = noise.band_rms(freqs, density, F_LOW, noise.integration_bandwidth(integration))
    return {"trip": trip, "drain": drain, "integration": integration, "own": own}


def combined(point, preamp, latch):
    """Input-referred noise and its parts from the decision point and both shares."""
    reached, transient_dc, common_mode = point
    preamp_in = noise.refer_to_input(preamp["output"], reached)
    latch_in = noise.refer_to_input(latch["own"], reached)
    total = noise.cascade(preamp_in, latch["own"], reached)
    gain = preamp["gain"]
    figures = {
        "input_mv_rms": total * 1e3,
        "preamp_mv_rms": preamp_in * 1e3,
        "latch_mv_rms": latch_in * 1e3,
        "input_dc_gain_mv_rms": noise.cascade(noise.refer_to_input(preamp["output"], gain),
                                              latch["own"], gain) * 1e3,
        "gain": gain,
        "decision_gain": reached,
        "decision_gain_fraction": reached / gain,
        "transient_dc_gain": transient_dc,
        "latch_own_mv_rms": latch["own"] * 1e3,
        "pole_mhz": preamp["pole"] / 1e6,
        "integration_ps": latch["integration"] * 1e12,
        "trip_v": latch["trip"],
        "drain_v": latch["drain"],
        "decision_cm_v": common_mode,
        "out_cm_v": preamp["out_cm_v"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise noise.NoiseError(f"{name} is not finite")
    return figures


def report(figures):
    return list(METHOD) + [f"{name} = {value:.6g}" for name, value in figures.items()]


def run(header, netlist, folder, root, bench=None):
    vdd, temp = condition()
    comparator = root / "spice" / "comparator.spice"
    if not comparator.is_file():
        raise spice.SimulationError(f"missing {comparator}")
    point = decision_point(header, netlist, folder / "decision", root, vdd, temp, bench)
    preamp = preamp_share(header, netlist, folder, root, vdd)
    latch = latch_share(header, netlist, folder, root, vdd, point[2])
    figures = combined(point, preamp, latch)
    for line in report(figures):
        print(line)
    return figures


def main():
    try:
        header, netlist, folder = spice.bench_inputs()
        folder.mkdir(parents=True, exist_ok=True)
        run(header, netlist, folder, Path.cwd())
    except (spice.SimulationError, noise.NoiseError, trim.TrimError, OSError,
            ValueError) as exc:
        print(f"noise bench failed: {exc}", file=sys.stderr)
        return 1
    print(spice.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
