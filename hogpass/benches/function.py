"""The whole macro from enable: passband tone against its 1 GHz alias."""

from hogpass import bench, measure

PASS_HZ = 50e6
ALIAS_HZ = 1e9
PEAK_V = 0.0375
ENABLE_S = 10e-9
TONES_S = 2.0e-6
PERIODS = 5
TONE_LIMIT_DB = 1.0


def run():
    tone = f"sin(0 {PEAK_V} {PASS_HZ:g} {TONES_S:g})"
    alias = f"sin(0 {PEAK_V} {ALIAS_HZ:g} {TONES_S:g})"
    tone_n = f"sin(0 {-PEAK_V} {PASS_HZ:g} {TONES_S:g})"
    alias_n = f"sin(0 {-PEAK_V} {ALIAS_HZ:g} {TONES_S:g})"

    # en is high for the trim's operating points and rises at 10 ns in the transient
    macro = bench.open_macro(
        "function",
        enable=f"dc {{vdd}} pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + 1e-9:g} {{vdd}})",
        input_p=f"dc 0 ac 0.5 {tone}",
        input_n=f"dc 0 ac -0.5 {tone_n}",
        second_p=f"dc 0 {alias}",
        second_n=f"dc 0 {alias_n}")
    point = bench.trim(macro)
    macro.set_codes(point.fc_code, point.q_code)

    # passband tone that the trimmed AC response predicts for 2 x PEAK_V differential
    _, gain = macro.sweep(f"ac lin 1 {PASS_HZ:g} {PASS_HZ:g}")
    expected = abs(gain[0]) * 2 * PEAK_V

    # from enable, tones after the wake-up time, five passband periods kept
    stop = TONES_S + (1 + PERIODS) / PASS_HZ
    macro.session.run(f"tran 50p {stop:g} {TONES_S + 1 / PASS_HZ - 1e-9:g} 50p")
    time = macro.session.vector("time").real
    output = (macro.session.vector("outp") - macro.session.vector("outn")).real
    rejection = measure.rejection_db(time, output, PASS_HZ, ALIAS_HZ, periods=PERIODS)
    tone = measure.tone_amplitude(time, output, PASS_HZ, periods=PERIODS)
    bench.progress(f"{PASS_HZ / 1e6:g} MHz tone {tone * 1e3:.2f} mV after enable, {expected * 1e3:.2f} mV from AC")
    error = measure.level_error_db(tone, expected, TONE_LIMIT_DB)

    bench.report({"rejection_db": rejection, "pass_tone_mv": tone * 1e3, "pass_tone_ac_mv": expected * 1e3,
                  "pass_tone_error_db": error, "fc_code": point.fc_code, "q_code": point.q_code})


if __name__ == "__main__":
    bench.main(run)
