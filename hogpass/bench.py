"""Macro testbench and trim search shared by the command benches."""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .spice import Session, SimulationError, WarmStart, changed_settings, signoff_files

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
TOP_CODE = 2 ** BITS - 1
TARGET_HZ = 250e6
AC_SWEEP = "ac dec 40 1e6 3e9"
Q_SCAN = (0, 4, 8, 12, 16, 20, 24, 28, TOP_CODE)
TRIM_ROUNDS = 4

# Nodes left out of the nodesets: those that the supply, enable and code sources set, and those
# that follow the codes (the tap trees and the resistor strings). Held at another code's level
# they stop Newton from converging, while the loops, the bias and the ladder nodes held there
# start it within a few codes of the solution.
FREE_NODES = r"^(vdd|en|en_source|(fc|q)\d|(fc|q)\d_source)$|\.x[fq](tree|string)\.|\.(vf_sense|vq_ref|[fq]t\d+)$"
CODE_SETTING = re.compile(r"alter v(fc|q)(\d) dc")
OTHER_SETTING = 100

# Nodesets taken up to about eight codes away still start Newton, and each new set costs a
# circuit reset of about half a second, so the loaded set is kept within this many codes.
SEAT_RADIUS = 8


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


def macro_circuit(enable="dc {vdd}"):
    """The macro on its supply, enable and code pins."""
    header, netlist = signoff_files()
    return f""".include {header}
.include {netlist}
.include {ROOT / 'spice' / 'hogpass.spice'}

* supply, enable and codes
vsupply vdd 0 dc {{vdd}}
ven en_source 0 {enable}
ren en_source en 100
{code_sources()}

* macro
xdut vdd 0 en inp inn outp outn vcm fc0 fc1 fc2 fc3 fc4 q0 q1 q2 q3 q4 hogpass
"""


def testbench(title, enable="dc {vdd}", input_p="dc 0 ac 0.5", input_n="dc 0 ac -0.5", second_p="dc 0", second_n="dc 0",
              driver_cm="ecm drive_cm 0 vcm 0 1", extra="", circuit=None):
    """The circuit, the macro unless given, between a 100 ohm differential driver whose common mode
    follows vcm and 100 fF a side."""
    if circuit is None:
        circuit = macro_circuit(enable)
    return f"""* {title}
{circuit}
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

    @property
    def fc_margin(self):
        """Codes from the fc code to the nearer end of its window."""
        return min(self.fc_code, TOP_CODE - self.fc_code)

    @property
    def q_margin(self):
        """Codes from the q code to the nearer end of its window."""
        return min(self.q_code, TOP_CODE - self.q_code)


class TrimError(measure.MeasureError):
    """A trim that ends at a window's end or does not settle."""


def codes(settings):
    """The fc and q codes that a session's settings put on the code pins."""
    result = {"fc": 0, "q": 0}
    for key, command in settings.items():
        match = CODE_SETTING.fullmatch(key)
        if match and float(command.rpartition("=")[2]) > 0:
            result[match[1]] += 1 << int(match[2])
    return result


def code_distance(first, second):
    """Codes between two settings of the macro, and far apart where anything but the codes differs."""
    rest = [{key: command for key, command in settings.items() if not CODE_SETTING.fullmatch(key)}
            for settings in (first, second)]
    start, end = codes(first), codes(second)
    return (abs(start["fc"] - end["fc"]) + abs(start["q"] - end["q"])
            + OTHER_SETTING * changed_settings(*rest))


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

    def sweep(self, command):
        """Frequencies and differential output of an AC analysis at the codes last set."""
        self.session.run(command)
        f = self.session.vector("frequency").real
        return f, self.session.vector("outp") - self.session.vector("outn")

    def response(self, fc_code, q_code):
        """AC response from the input pins to the output pins at the given codes."""
        key = (fc_code, q_code)
        if key not in self.points:
            self.set_codes(fc_code, q_code)
            f, h = self.sweep(AC_SWEEP)
            cutoff = measure.cutoff_hz(f, h)
            self.points[key] = Point(fc_code, q_code, f, h, cutoff, measure.deviation_db(f, h, cutoff))
            progress(f"fc code {fc_code:2d}, q code {q_code:2d}: cutoff {cutoff / 1e6:7.1f} MHz, "
                     f"deviation {self.points[key].deviation:.2f} dB")
        return self.points[key]


DENSE_POINTS = 201


def dense_peaking(sweep, f, h, cutoff):
    """Peaking up to exactly 0.8 fc, on a dense sweep from 0.5 fc to fc merged into the response f, h."""
    dense_f, dense_h = sweep(f"ac lin {DENSE_POINTS} {0.5 * cutoff:.6g} {cutoff:.6g}")
    merged_f, index = np.unique(np.concatenate([f, dense_f]), return_index=True)
    merged_h = np.concatenate([h, dense_h])[index]
    return measure.peaking_db(merged_f, merged_h, cutoff)


NOISE_COMMAND = "noise v(outp,outn) vinp dec 40 1e5 6e8"
NOISE_BAND_HZ = (100e3, 500e6)


def last_noise_spectrum(session):
    """Frequencies and density of the noise analysis just run."""
    # ngspice numbers plots across analyses, and the spectrum comes just before the totals
    total = session.run("echo plot $curplot")[-1].split()[-1]
    match = re.fullmatch(r"noise(\d+)", total)
    if not match:
        raise SimulationError(f"the noise analysis left the plot {total}")
    session.run(f"setplot noise{int(match[1]) - 1}")
    return session.vector("frequency").real, session.vector("onoise_spectrum").real


def output_noise(session):
    """Differential output noise density referred to the driver's p side, and its integral over the band."""
    session.run(NOISE_COMMAND)
    f, density = last_noise_spectrum(session)
    return f, density, measure.integrated_noise_v(f, density, *NOISE_BAND_HZ)


def third_harmonic(session, tone_hz, periods):
    """HD3 in dBc and the fundamental's peak at the output, settled for two periods."""
    span = (2 + periods) / tone_hz
    session.run(f"tran 10p {span:g} {2 / tone_hz - 1e-9:g} 10p")
    time = session.vector("time").real
    output = (session.vector("outp") - session.vector("outn")).real
    return (measure.hd3_dbc(time, output, tone_hz, periods=periods),
            measure.tone_amplitude(time, output, tone_hz, periods=periods))


def descend(cost, code):
    """Step to the cheaper neighbouring code until neither neighbour is cheaper."""
    while True:
        neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= TOP_CODE]
        cheapest = min(neighbours, key=cost)
        if cost(cheapest) >= cost(code):
            return code
        code = cheapest


def nearest_fc(macro, q_code, target=TARGET_HZ):
    """The fc code whose cutoff is nearest the target, over the whole window."""
    low, high = 0, TOP_CODE
    while low < high:
        middle = (low + high) // 2
        if macro.response(middle, q_code).cutoff < target:
            low = middle + 1
        else:
            high = middle

    # A code out of order can mislead the bisection, so look two codes below where it ends
    # and one above, and walk on while a neighbour is nearer.
    distance = lambda code: abs(macro.response(code, q_code).cutoff - target)
    start = min([code for code in range(low - 2, low + 2) if 0 <= code <= TOP_CODE], key=distance)
    return descend(distance, start)


def best_q(macro, fc_code):
    """The q code of least deviation from the prototype: every fourth code, then a walk down from each dip."""
    deviation = lambda code: macro.response(fc_code, code).deviation
    scan = [deviation(code) for code in Q_SCAN]
    dips = [code for index, code in enumerate(Q_SCAN)
            if scan[index] <= min(scan[max(index - 1, 0)], scan[min(index + 1, len(scan) - 1)])]
    return min((descend(deviation, code) for code in dips), key=deviation)


def trim(macro, target=TARGET_HZ):
    """The fc and q codes, each searched again at the other's choice until neither moves."""
    fc_code = nearest_fc(macro, (TOP_CODE + 1) // 2, target)
    q_code = best_q(macro, fc_code)
    visited = [(fc_code, q_code)]
    for _ in range(TRIM_ROUNDS):
        fc_next = nearest_fc(macro, q_code, target)
        q_next = best_q(macro, fc_next)
        if (fc_next, q_next) == (fc_code, q_code):
            break

        # Where the deviation has a shallow minimum the two searches can hand the codes back
        # and forth. Keep the pair of the cycle whose cutoff is nearest the target.
        if (fc_next, q_next) in visited:
            cycle = visited[visited.index((fc_next, q_next)):]
            fc_code, q_code = min(cycle, key=lambda pair: (abs(macro.response(*pair).cutoff - target),
                                                           macro.response(*pair).deviation))
            progress(f"the codes cycle through {cycle}, so fc code {fc_code} and q code {q_code} are kept")
            break
        progress(f"fc code {fc_code} and q code {q_code} moved to {fc_next} and {q_next}")
        fc_code, q_code = fc_next, q_next
        visited.append((fc_code, q_code))
    else:
        raise TrimError(f"the trim still moved after {TRIM_ROUNDS} rounds, last to fc code {fc_code}, q code {q_code}")

    # a code at a window's end may have its best beyond the window
    if fc_code in (0, TOP_CODE):
        raise TrimError(f"the cutoff nearest {target / 1e6:g} MHz is at fc code {fc_code}, an end of its window")
    if q_code in (0, TOP_CODE):
        raise TrimError(f"the least deviation is at q code {q_code}, an end of its window (fc code {fc_code})")
    point = macro.response(fc_code, q_code)
    progress(f"trimmed to fc code {fc_code}, q code {q_code} (margins {point.fc_margin} and {point.q_margin} codes)")
    return point


def open_macro(name, **deck):
    """Write the bench's deck, start ngspice on it, and return the macro at the corner's supply."""
    work = folder()
    path = work / f"{name}.sp"
    path.write_text(testbench(f"hogpass {name} testbench", **deck))
    session = Session(work / f"{name}.ngspice.log")
    session.load(path, WarmStart(FREE_NODES, code_distance, SEAT_RADIUS))
    return Macro(session, supply())


def report(figures):
    """Print the figures, and the operating points that needed gmin or source stepping in this process."""
    session = Session.active
    if session is not None:
        figures = {**figures, "gmin_ops": session.gmin_ops}
        progress(f"{session.gmin_ops} of {session.analyses} analyses needed gmin or source stepping")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(run):
    """Run a bench body, and exit non-zero on any failed simulation or measurement."""
    try:
        run()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
