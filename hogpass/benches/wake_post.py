"""Wake-up times from the wake bench's records."""

from hogpass import bench, measure

ENABLE_S = 100e-9
TOLERANCES_V = {"vf": 5e-3, "vq": 5e-3, "outcm": 20e-3}


def record_name(fc_code, q_code):
    return f"wake_fc{fc_code}_q{q_code}.txt"


def figures(folder):
    """Wake-up time of each record in wake_final.txt, and the worst as wake_us."""
    finals = measure.read_columns(folder / "wake_final.txt", ["fc", "q", *TOLERANCES_V])
    results = {}
    for row in range(len(finals["fc"])):
        fc_code, q_code = int(finals["fc"][row]), int(finals["q"][row])
        record = measure.read_columns(folder / record_name(fc_code, q_code), ["time", *TOLERANCES_V])
        times = {}
        for name, tolerance in TOLERANCES_V.items():
            final = finals[name][row]

            # a record that starts inside its band has not started from power-down
            if abs(record[name][0] - final) <= tolerance:
                raise measure.MeasureError(f"{name} starts at {record[name][0]:.4g} V, already within "
                                           f"{tolerance * 1e3:g} mV of its final {final:.4g} V (fc {fc_code}, q {q_code})")
            times[name] = measure.settling_time(record["time"], record[name], ENABLE_S, tolerance, final)
        bench.progress(f"fc code {fc_code}, q code {q_code}: " +
                       ", ".join(f"{name} {value * 1e6:.3f} us" for name, value in times.items()))
        results[f"wake_fc{fc_code}_q{q_code}_us"] = measure.worst(times.values(), "max") * 1e6
    results["wake_us"] = measure.worst(results.values(), "max")
    return results
