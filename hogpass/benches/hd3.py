"""Third harmonic at 50 MHz, at three input common modes."""

from hogpass import bench, measure

TONE_HZ = 50e6
PEAK_V = 0.0375
OFFSETS_V = (0.0, -0.05, 0.05)
PERIODS = 5


def run():
    macro = bench.open_macro(
        "hd3",
        input_p=f"dc 0 ac 0.5 sin(0 {PEAK_V} {TONE_HZ:g})",
        input_n=f"dc 0 ac -0.5 sin(0 {-PEAK_V} {TONE_HZ:g})",
        driver_cm="ecm drive_vcm 0 vcm 0 1\nvoffset drive_cm drive_vcm dc 0")
    point = bench.trim(macro)
    macro.set_codes(point.fc_code, point.q_code)

    # 150 mVpp differential, settled for two periods, five periods kept
    figures = {}
    for offset in OFFSETS_V:
        macro.session.run(f"alter voffset dc={offset}")
        figures[offset], fundamental = bench.third_harmonic(macro.session, TONE_HZ, PERIODS)
        bench.progress(f"input common mode vcm {offset * 1e3:+.0f} mV: HD3 {figures[offset]:.1f} dBc, "
                       f"fundamental {fundamental * 1e3:.1f} mV peak")

    bench.report({"hd3_dbc": measure.worst(figures.values(), "max"), "hd3_at_vcm_dbc": figures[0.0],
                  "fc_code": point.fc_code, "q_code": point.q_code})


if __name__ == "__main__":
    bench.main(run)
