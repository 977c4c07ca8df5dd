"""Bias current against its design value at the corner, from the start-up deck's log."""

import os
import re

from hogpass import bench, measure

FIGURE = re.compile(r"^ibias_ua\s*=\s*(\S+)\s*$", re.MULTILINE)


def printed_ibias_ua(text):
    """The one ibias_ua figure that the deck printed, in uA."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the deck's log holds {len(found)} ibias_ua figures, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"ibias_ua reads {found[0]!r}, not a number") from None
    if not value > 0:
        raise measure.MeasureError(f"ibias_ua reads {value}, not a current")
    return value


def design_ua():
    """The corner's design value of I_b, given in amperes as the parameter ibias_design."""
    value = os.environ.get("SIGNOFF_IBIAS_DESIGN")
    if not value:
        raise measure.MeasureError("SIGNOFF_IBIAS_DESIGN is not set; give the corner its ibias_design")
    return 1e6 * float(value)


def figures(text, design):
    measured = printed_ibias_ua(text)
    error = 100 * abs(measured - design) / design
    bench.progress(f"I_b {measured:.3f} uA against {design:.3f} uA designed: {error:.2f} %")
    return {"ibias_design_ua": design, "ibias_error_pct": error}


def run():
    text = (bench.folder() / "run.log").read_text()
    bench.report(figures(text, design_ua()))


if __name__ == "__main__":
    bench.main(run)
