"""Macro testbench and trim search shared by the command benches."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .spice import Session, SimulationError, signoff_files

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
TOP_CODE = 2 ** BITS - 1
TARGET_HZ = 250e6
AC_SWEEP = "ac dec 40 1e6 3e9"


def progress(text):
    print(f"[{os.environ.get('SIGNOFF_CORNER', 'bench')}] {text}", file=sys.stderr, flush=True)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SimulationError("SIGNOFF_VDD is not set; run the bench through signoff")
    return float(value)


def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(value)


def code_sources():
    lines = []
    for pin in ("fc", "q"):
        for bit in range(BITS):
            lines.append(f"v{pin}{bit} {pin}{bit}_source 0 dc 0")
            lines.append(f"r{pin}{bit} {pin}{bit}_source {pin}{bit} 100")
    return "\n".join(lines)


def testbench(title, enable="dc {vdd}", input_p="dc 0 ac 0.5", input_n="dc 0 ac -0.5", second_p="dc 0", second_n="dc 0",
              driver_cm="ecm drive_cm 0 vcm 0 1", extra=""):
    """The macro between a 100 ohm differential driver whose common mode follows vcm and 100 fF a side."""
    header, netlist = signoff_files()
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'hogpass.spice'}

* supply, enable and codes
vsupply vdd 0 dc {{vdd}}
ven en_source 0 {enable}
ren en_source en 100
{code_sources()}

* macro
xdut vdd 0 en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 hogpass

* driver
{driver_cm}
vinp drive_p1 drive_cm {input_p}
vinn drive_n1 drive_cm {input_n}
vsecondp drive_p drive_p1 {second_p}
vsecondn drive_n drive_n1 {second_n}
rinp drive_p inp 50
rinn drive_n inn 50

* load
coutp outp 0 100f
coutn outn 0 100f
{extra}
.end
"""


@dataclasses.dataclass
class Point:
    fc_code: int
    q_code: int
    f: np.ndarray
    h: np.ndarray
    cutoff: float
    deviation: float


class Macro:
    """The macro in one ngspice session, driven through its code pins."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.points = {}

    def set_codes(self, fc_code, q_code):
        for pin, code in (("fc", fc_code), ("q", q_code)):
            if not 0 <= code <= TOP_CODE:
                raise ValueError(f"{pin} code {code} is outside 0 to {TOP_CODE}")
            for bit in range(BITS):
                self.session.run(f"alter v{pin}{bit} dc={self.vdd if code >> bit & 1 else 0}")

    def response(self, fc_code, q_code):
        """AC response from the input pins to the output pins at the given codes."""
        key = (fc_code, q_code)
        if key not in self.points:
            self.set_codes(fc_code, q_code)
            self.session.run(AC_SWEEP)
            f = self.session.vector("frequency").real
            h = self.session.vector("outp") - self.session.vector("outn")
            cutoff = measure.cutoff_hz(f, h)
            self.points[key] = Point(fc_code, q_code, f, h, cutoff, measure.deviation_db(f, h, cutoff))
            progress(f"fc code {fc_code:2d}, q code {q_code:2d}: cutoff {cutoff / 1e6:7.1f} MHz, "
                     f"deviation {self.points[key].deviation:.2f} dB")
        return self.points[key]


def nearest_fc(macro, q_code, around=None, target=TARGET_HZ):
    """The fc code whose cutoff is nearest the target: by bisection, or among codes near a given one."""
    if around is None:
        low, high = 0, TOP_CODE
        while low < high:
            middle = (low + high) // 2
            if macro.response(middle, q_code).cutoff < target:
                low = middle + 1
            else:
                high = middle
        candidates = [code for code in (low - 1, low) if 0 <= code <= TOP_CODE]
    else:
        candidates = [code for code in range(around - 2, around + 3) if 0 <= code <= TOP_CODE]
    return min(candidates, key=lambda code: abs(macro.response(code, q_code).cutoff - target))


def best_q(macro, fc_code):
    """The q code of least deviation from the prototype: a coarse scan, then steps of 4, 2 and 1."""
    best = min((0, 8, 16, 24, TOP_CODE), key=lambda code: macro.response(fc_code, code).deviation)
    for step in (4, 2, 1):
        codes = [code for code in (best - step, best, best + step) if 0 <= code <= TOP_CODE]
        best = min(codes, key=lambda code: macro.response(fc_code, code).deviation)
    return best


def trim(macro, target=TARGET_HZ):
    """Cutoff code at a middle q code, then the q code, then the cutoff code again around the first."""
    fc_code = nearest_fc(macro, 16, target=target)
    q_code = best_q(macro, fc_code)
    fc_code = nearest_fc(macro, q_code, around=fc_code, target=target)
    progress(f"trimmed to fc code {fc_code}, q code {q_code}")
    return macro.response(fc_code, q_code)


def open_macro(name, **deck):
    """Write the bench's deck, start ngspice on it, and return the macro at the corner's supply."""
    work = folder()
    path = work / f"{name}.sp"
    path.write_text(testbench(f"hogpass {name} testbench", **deck))
    session = Session(work / f"{name}.ngspice.log")
    session.load(path)
    return Macro(session, supply())


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(run):
    """Run a bench body, and exit non-zero on any failed simulation or measurement."""
    try:
        run()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
