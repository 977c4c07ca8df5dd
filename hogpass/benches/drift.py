"""Cutoff over temperature and supply after one trim at 27 C."""

from hogpass import bench

TRIM_TEMPERATURE = 27
TEMPERATURES = (0, 27, 85)
SUPPLIES = (1.71, 1.80, 1.89)
LOW_SUPPLY = 1.71

# The highest fc code that the trim picks over tt, ss_cold and ff_hot (20, at ss_cold, both at
# 27 C and at the corner's own temperature), and the codes kept above it for mismatch and
# extraction.
HIGHEST_FC_CODE = 20
SPARE_CODES = 3

NODES = {"vt": "xcore.vt", "vf_ref": "xcore.vf_ref", "vf_sense": "xcore.vf_sense", "vf": "vf"}


def set_supply(macro, vdd, fc_code, q_code):
    """Move the supply, the enable pin and the code pins to a new level."""
    macro.session.run(f"alter vsupply dc={vdd}")
    macro.session.run(f"alter ven dc={vdd}")
    macro.vdd = vdd
    macro.set_codes(fc_code, q_code)
    macro.points.clear()


def set_temperature(macro, temperature):
    """Move the whole circuit to a new temperature for the analyses that follow."""
    macro.session.run(f"option temp={temperature}")
    macro.points.clear()


def levels(macro):
    """Operating point of the cutoff supply, in volts."""
    macro.session.run("op")
    return {name: float(macro.session.vector(f"xdut.{node}").real[0]) for name, node in NODES.items()}


def run():
    macro = bench.open_macro("drift")

    # trim once at 27 C, at the corner's process, passives and supply
    set_temperature(macro, TRIM_TEMPERATURE)
    point = bench.trim(macro)
    trim_vdd = macro.vdd
    figures = {"fc_code": point.fc_code, "q_code": point.q_code, "trim_cutoff_mhz": point.cutoff / 1e6}

    # same codes at every temperature and supply
    cutoffs = []
    for temperature in TEMPERATURES:
        set_temperature(macro, temperature)
        for vdd in SUPPLIES:
            set_supply(macro, vdd, point.fc_code, point.q_code)
            level = levels(macro)
            cutoff = macro.response(point.fc_code, point.q_code).cutoff
            cutoffs.append(cutoff)
            tag = f"{temperature}c_{round(vdd * 100)}"
            figures[f"cutoff_mhz_{tag}"] = cutoff / 1e6
            figures[f"vf_mv_{tag}"] = level["vf"] * 1e3
            figures[f"error_mv_{tag}"] = (level["vf_sense"] - level["vf_ref"]) * 1e3
            bench.progress(f"{temperature:2d} C, {vdd:.2f} V: cutoff {cutoff / 1e6:.2f} MHz "
                           f"({100 * (cutoff / point.cutoff - 1):+.2f} %), vt {level['vt']:.4f} V, vf {level['vf']:.4f} V")

    # largest move from the trim point
    figures["drift_pct"] = max(abs(cutoff / point.cutoff - 1) for cutoff in cutoffs) * 100

    # regulation at the low supply, spare codes above the highest in use, at every temperature
    code = HIGHEST_FC_CODE + SPARE_CODES
    errors = []
    for temperature in TEMPERATURES:
        set_temperature(macro, temperature)
        set_supply(macro, LOW_SUPPLY, code, point.q_code)
        level = levels(macro)
        errors.append((level["vf_sense"] - level["vf_ref"]) * 1e3)
        figures[f"regulation_vf_mv_{temperature}c"] = level["vf"] * 1e3
        bench.progress(f"fc code {code} at {LOW_SUPPLY:.2f} V and {temperature} C: vf {level['vf']:.4f} V, "
                       f"tap {errors[-1]:+.2f} mV from vf_ref")
    figures["regulation_mv"] = max(errors, key=abs)

    for cutoff in cutoffs:
        print(f"cutoff_mhz = {cutoff / 1e6:.6g}")
    bench.report(figures)
    bench.progress(f"trimmed at {TRIM_TEMPERATURE} C and {trim_vdd:.2f} V")


if __name__ == "__main__":
    bench.main(run)
