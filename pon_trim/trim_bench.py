# =============================================================================
# trim_bench.py   trim search and residual offset on the comparator
# =============================================================================
"""Command bench: searches the trim code on the transistor comparator.

The code is searched and the residual measured at 1.8 V and 27 C, then the
supply and temperature are moved to the corner's and the residual is
measured again with the same code, in the same ngspice session and so on
the same mismatch sample.
"""
import os
import sys
from pathlib import Path

from . import trim
from .shared import Session
from .spice import SimulationError, bench_inputs

TRIM_VDD = 1.8
TRIM_TEMP = 27.0
BRACKET = 0.06
STEPS = 12
LINES = " ".join(f"line{i}" for i in range(1, 32))

BENCH = """\
* trim bench
{header}
.include {netlist}
.include {root}/spice/comparator.spice

* supplies; the reference comes through 10 Ohm
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vref_source 0 {{vref}}
rref vref_source vref 10
iib vdd ibias 10u

* shorted or differential input through 1 kOhm, array top plates as load
vinp inp_source 0 {{vref}}
vinn inn_source 0 {{vref}}
rinp inp_source inp 1k
rinn inn_source inn 1k
ctopp inp 0 9.5p
ctopn inn 0 9.5p

* clock through a kit buffer, with 100 ps edges at its input
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 10n 40n)
rclock clock_source clock_in 50
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* thermometer lines through 1 kOhm, search line from a kit buffer
{lines_in}
vsearch search_source 0 0
rsearch search_source search_in 1k
xsearch search_in vss vss vdd vdd search sky130_fd_sc_hd__buf_1

xcmp inp inn clk {lines} search outp outn vref ibias vdd vss comparator
.end
"""


class TrimBench:
    def __init__(self, header, netlist, folder, root):
        self.session = Session(folder, "trim.log")
        self.vdd = TRIM_VDD
        lines_in = "\n".join(
            f"vline{i} line{i}_source 0 0\nrline{i} line{i}_source line{i} 1k"
            for i in range(1, 32)
        )
        deck = BENCH.format(
            header=Path(header).read_text(), netlist=netlist, root=root, vdd=self.vdd,
            lines_in=lines_in, lines=LINES,
        )
        self.session.load(deck)
        self.session.command(f"option temp={TRIM_TEMP}")
        self.code = 0
        self.searching = False

    def set_code(self, code):
        if not 0 <= code <= trim.LARGEST:
            raise trim.TrimError(f"code {code} out of range")
        self.code = code

        # thermometer code, as the trim decoder gives it
        for line in range(1, 32):
            level = self.vdd if line <= code else 0.0
            self.session.command(f"alter vline{line} dc={level}")

    def set_search(self, on):
        self.searching = on
        self.session.command(f"alter vsearch dc={self.vdd if on else 0.0}")

    def set_input(self, differential):
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        self.session.command(f"alter vinp dc={vref + differential / 2}")
        self.session.command(f"alter vinn dc={vref - differential / 2}")

    def set_corner(self, vdd, temp):
        self.vdd = vdd
        self.session.command(f"alter vvdd dc={vdd}")
        self.session.command(f"alter @vclock[pulse] [ 0 {vdd} 1n 100p 100p 10n 40n ]")
        self.session.command(f"option temp={temp}")
        self.set_code(self.code)
        self.set_search(self.searching)

    # The largest step stays at 20 ps: at 100 ps the regeneration from the
    # balanced reset state was stepped over and the latch kept a wrong level.
    def decide(self):
        """One evaluation from the reset operating point, read 7 ns after the edge."""
        self.session.command("tran 0.02n 8n")
        outp = self.session.last("outp")
        outn = self.session.last("outn")
        if abs(outp - outn) < 0.5 * self.vdd:
            raise SimulationError(f"latch undecided: outp {outp:.3f} V, outn {outn:.3f} V")
        return 1 if outp > outn else 0

    def decide_at(self, differential):
        self.set_input(differential)
        return self.decide()

    def threshold(self):
        return trim.bisect(self.decide_at, -BRACKET, BRACKET, STEPS)


def run(header, netlist, folder, root, corner_vdd, corner_temp, votes=1):
    bench = TrimBench(header, netlist, folder, root)

    # offset before trim, at zero trim current
    bench.set_code(15)
    bench.set_search(False)
    below = bench.threshold()
    bench.set_code(16)
    bench.set_search(True)
    above = bench.threshold()
    offset = 0.5 * (below + above)

    # search at shorted input
    bench.set_input(0.0)
    code = trim.search(bench.decide, bench.set_code, bench.set_search, votes, trim.LATCH)
    residual = bench.threshold()

    # same code at the corner's supply and temperature
    bench.set_corner(corner_vdd, corner_temp)
    residual_corner = bench.threshold()
    bench.session.flush()
    return {
        "offset_mv": 1e3 * offset,
        "code": code,
        "residual_mv": 1e3 * abs(residual),
        "residual_corner_mv": 1e3 * abs(residual_corner),
        "residual_signed_mv": 1e3 * residual,
        "residual_corner_signed_mv": 1e3 * residual_corner,
    }


def main():
    try:
        header, netlist, folder = bench_inputs()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        votes = int(os.environ.get("TRIM_VOTES", "1"))
        figures = run(header, netlist, folder, Path.cwd(), vdd, temp, votes)
    except (SimulationError, trim.TrimError, KeyError, ValueError, OSError) as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        return 1
    print("trim searched at 1.8 V and 27 C on latch decisions; residuals are magnitudes")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
