"""Long records from the model, each with transistor points beside it."""

import numpy as np

from hogpass import bench, measure, model
from hogpass.benches import hd3

AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 350, 400)
TONES_MHZ = (10, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150)
TRANSISTOR_TONES = ((150, 50), (300, 50), (150, 100))
STANDARD_TONE = (150, 50)


def sine(peak, tone_hz, sign=1):
    return f"dc 0 ac {0.5 * sign} sin(0 {sign * peak:g} {tone_hz:g})"


def save(name, columns, header):
    np.savetxt(bench.folder() / name, np.column_stack(columns), header=header, comments="")


def run():
    macro = bench.open_macro("records", input_p=sine(hd3.PEAK_V, hd3.TONE_HZ), input_n=sine(hd3.PEAK_V, hd3.TONE_HZ, -1))
    point = bench.trim(macro)
    fc_trim, q_trim = point.fc_code, point.q_code

    # transistor points: window ends of the cutoff, then what the trim visited
    for fc_code in (0, bench.TOP_CODE):
        macro.response(fc_code, q_trim)
    visited = dict(macro.points)

    # transistor noise and third harmonic at the trimmed codes
    macro.set_codes(fc_trim, q_trim)
    noise_f, noise_density, noise = bench.output_noise(macro.session)
    transistor_hd3 = {}
    for mvpp, mhz in TRANSISTOR_TONES:
        peak = mvpp / 4e3
        macro.session.run(f"alter @vinp[sin] = [ 0 {peak:g} {mhz * 1e6:g} ]")
        macro.session.run(f"alter @vinn[sin] = [ 0 {-peak:g} {mhz * 1e6:g} ]")
        transistor_hd3[(mvpp, mhz)], _ = bench.third_harmonic(macro.session, mhz * 1e6, hd3.PERIODS)
        bench.progress(f"transistors: HD3 {transistor_hd3[(mvpp, mhz)]:.1f} dBc at {mvpp} mVpp, {mhz} MHz")

    # regulated supplies at every code of each window
    pairs = sorted({(code, q_trim) for code in range(bench.TOP_CODE + 1)}
                   | {(fc_trim, code) for code in range(bench.TOP_CODE + 1)})
    supplies = {}
    for fc_code, q_code in pairs:
        macro.set_codes(fc_code, q_code)
        macro.session.run("op")
        supplies[(fc_code, q_code)] = tuple(float(macro.session.vector(name).real[0]) for name in ("xdut.vf", "xdut.vq"))
        if (fc_code, q_code) == (fc_trim, q_trim):
            vcm = float(macro.session.vector("vcm").real[0])

    # blocks at each pair of supplies
    path = bench.folder() / "records_blocks.sp"
    path.write_text(model.blocks_deck())
    macro.session.load(path)
    parameters = {}
    for pair in pairs:
        parameters[pair] = model.characterise(macro.session, *supplies[pair])

        # Drop every plot once its figures are read. Each characterisation keeps about 200 MB of
        # node vectors from five ladder copies, and 63 of them outgrow the machine's memory.
        macro.session.run("destroy all")

    # model responses over both windows
    fit = model.Model(macro.session, parameters[(fc_trim, q_trim)], vcm, name="records")
    responses = {}
    for pair in pairs:
        fit.set(parameters[pair])
        f, h = fit.response()
        cutoff = measure.cutoff_hz(f, h)
        responses[pair] = (f, h, cutoff, measure.deviation_db(f, h, cutoff),
                           bench.dense_peaking(fit.response, f, h, cutoff))

    def transistor(pair, name):
        return getattr(visited[pair], name) if pair in visited else np.nan

    codes = np.arange(bench.TOP_CODE + 1)
    tuning = [(code, q_trim) for code in codes]
    save("records_tuning.txt", [codes, [supplies[p][0] for p in tuning], [responses[p][2] / 1e6 for p in tuning],
                                [transistor(p, "cutoff") / 1e6 for p in tuning]],
         "fc_code vf model_cutoff_mhz transistor_cutoff_mhz")
    q_pairs = [(fc_trim, code) for code in codes]
    save("records_q.txt", [codes, [supplies[p][1] for p in q_pairs], [responses[p][2] / 1e6 for p in q_pairs],
                           [responses[p][4] for p in q_pairs], [responses[p][3] for p in q_pairs],
                           [transistor(p, "cutoff") / 1e6 for p in q_pairs], [transistor(p, "deviation") for p in q_pairs]],
         "q_code vq model_cutoff_mhz model_peaking_db model_deviation_db transistor_cutoff_mhz transistor_deviation_db")
    f = responses[(fc_trim, q_trim)][0]
    save("records_q_response.txt", [f] + [20 * np.log10(np.abs(responses[p][1])) for p in q_pairs],
         "frequency " + " ".join(f"q{code}" for code in codes))
    save("records_fc_response.txt", [f] + [20 * np.log10(np.abs(responses[p][1])) for p in tuning],
         "frequency " + " ".join(f"fc{code}" for code in codes))

    # model noise at the trimmed codes
    fit.set(parameters[(fc_trim, q_trim)])
    model_f, model_density, model_noise = bench.output_noise(macro.session)
    save("records_noise.txt", [model_f, model_density, np.interp(model_f, noise_f, noise_density)],
         "frequency model_density transistor_density")

    # model third harmonic against amplitude and tone
    sweeps = {"amplitude": [(mvpp, hd3.TONE_HZ / 1e6) for mvpp in AMPLITUDES_MVPP],
              "frequency": [(2e3 * 2 * hd3.PEAK_V, mhz) for mhz in TONES_MHZ]}
    model_hd3 = {}
    for name, settings in sweeps.items():
        rows = []
        for mvpp, mhz in settings:
            peak = mvpp / 4e3
            tone = model.Model(macro.session, parameters[(fc_trim, q_trim)], vcm, name=f"records_{name}",
                               input_p=sine(peak, mhz * 1e6), input_n=sine(peak, mhz * 1e6, -1))
            distortion, fundamental = bench.third_harmonic(tone.session, mhz * 1e6, hd3.PERIODS)
            model_hd3[(round(mvpp), mhz)] = distortion
            rows.append((mvpp, mhz, distortion, transistor_hd3.get((round(mvpp), mhz), np.nan)))
            bench.progress(f"model: HD3 {distortion:.1f} dBc at {mvpp:g} mVpp, {mhz:g} MHz")
        save(f"records_hd3_{name}.txt", list(np.array(rows).T), "mvpp mhz model_hd3_dbc transistor_hd3_dbc")

    model_cutoffs = [responses[p][2] for p in tuning]
    bench.report({
        "model_fc_min_mhz": min(model_cutoffs) / 1e6, "model_fc_max_mhz": max(model_cutoffs) / 1e6,
        "fc_min_mhz": visited[(0, q_trim)].cutoff / 1e6, "fc_max_mhz": visited[(bench.TOP_CODE, q_trim)].cutoff / 1e6,
        "model_noise_uv": model_noise * 1e6, "noise_uv": noise * 1e6,
        "model_hd3_dbc": model_hd3[STANDARD_TONE], "hd3_dbc": transistor_hd3[STANDARD_TONE],
        "fc_code": fc_trim, "q_code": q_trim,
    })


if __name__ == "__main__":
    bench.main(run)
