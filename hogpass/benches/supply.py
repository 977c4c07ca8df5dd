"""Cutoff over the supply range at fixed codes."""

from hogpass import bench

SUPPLIES = (1.71, 1.80, 1.89)
LOW_SUPPLY = 1.71

# The highest fc code that the trim picks at tt, ss_cold and ff_hot (ss_cold), and the codes
# kept above it for mismatch and extraction.
HIGHEST_FC_CODE = 21
SPARE_CODES = 3

NODES = {"vt": "xcore.vt", "vf_ref": "xcore.vf_ref", "vf_sense": "xcore.vf_sense", "vf": "vf"}


def set_supply(macro, vdd, fc_code, q_code):
    """Move the supply, the enable pin and the code pins to a new level."""
    macro.session.run(f"alter vsupply dc={vdd}")
    macro.session.run(f"alter ven dc={vdd}")
    macro.vdd = vdd
    macro.set_codes(fc_code, q_code)
    macro.points.clear()


def levels(macro):
    """Operating point of the cutoff supply, in volts."""
    macro.session.run("op")
    return {name: float(macro.session.vector(f"xdut.{node}").real[0]) for name, node in NODES.items()}


def run():
    macro = bench.open_macro("supply")
    point = bench.trim(macro)
    figures = {"fc_code": point.fc_code, "q_code": point.q_code}

    # same codes at each supply
    cutoffs = []
    for vdd in SUPPLIES:
        set_supply(macro, vdd, point.fc_code, point.q_code)
        level = levels(macro)
        cutoffs.append(macro.response(point.fc_code, point.q_code).cutoff)
        bench.progress(f"{vdd:.2f} V: cutoff {cutoffs[-1] / 1e6:.2f} MHz, vt {level['vt']:.4f} V, "
                       f"vf_ref {level['vf_ref']:.4f} V, vf {level['vf']:.4f} V")
        tag = round(vdd * 100)
        figures[f"vf_mv_{tag}"] = level["vf"] * 1e3
        figures[f"vt_mv_{tag}"] = level["vt"] * 1e3
        figures[f"error_mv_{tag}"] = (level["vf_sense"] - level["vf_ref"]) * 1e3

    # largest move from the trim supply
    figures["drift_pct"] = max(abs(cutoff / point.cutoff - 1) for cutoff in cutoffs) * 100

    # regulation at the low supply, spare codes above the highest in use
    code = HIGHEST_FC_CODE + SPARE_CODES
    set_supply(macro, LOW_SUPPLY, code, point.q_code)
    level = levels(macro)
    figures["regulation_mv"] = (level["vf_sense"] - level["vf_ref"]) * 1e3
    figures["regulation_vf_mv"] = level["vf"] * 1e3
    bench.progress(f"fc code {code} at {LOW_SUPPLY:.2f} V: vf {level['vf']:.4f} V, "
                   f"tap {figures['regulation_mv']:+.2f} mV from vf_ref")

    for cutoff in cutoffs:
        print(f"cutoff_mhz = {cutoff / 1e6:.6g}")
    bench.report(figures)


if __name__ == "__main__":
    bench.main(run)
