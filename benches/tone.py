import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import loopbench, measure  # noqa: E402

CYCLES = 576
RECORD = 512
NOTCH_MHZ = 12.0
BLOCKER_DBFS = 10.0
TONE_DBFS = -3.0
TONE_HZ = 3 * loopbench.RATE / RECORD  # bin 3 of the record, 375 kHz
BAND = 1e6


def main():
    env = loopbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # SETTLED STATE AND THE MODEL'S OWN RUN
    start = loopbench.settled_start(folder, ROOT, ["--notch-mhz", NOTCH_MHZ, "--level-dbfs", BLOCKER_DBFS,
                                                   "--tone-dbfs", TONE_DBFS, "--tone-hz", TONE_HZ,
                                                   "--following", CYCLES + 4])
    model = np.loadtxt(folder / "model.txt", skiprows=1, ndmin=2)
    if model.shape[0] < CYCLES + 1:
        loopbench.fail("the model's continuation is shorter than the transistor run")
    model_codes = model[1:CYCLES + 1, 1]

    # TRANSISTOR LOOP
    tones = [(start["blocker_amplitude_codes"] * loopbench.CODE_VOLTS, NOTCH_MHZ * 1e6, start["blocker_phase_rad"]),
             (start["tone0_amplitude_codes"] * loopbench.CODE_VOLTS, TONE_HZ, start["tone0_phase_rad"])]
    text = loopbench.deck(env, ROOT, CYCLES, tones, start, loopbench.SAVES, "dacnotch tone beside a blocker")
    loopbench.run(text, folder)

    # FIGURES
    table = measure.read_table(folder / "record.txt", loopbench.SAVES)
    edges, codes = loopbench.codes_from_record(table, vdd, CYCLES)
    (folder / "codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    window = codes[-RECORD:]
    blocker = start["blocker_amplitude_codes"]
    transistor_db = measure.attenuation_db(blocker, measure.sine_fit(window, NOTCH_MHZ * 1e6, loopbench.RATE)[0])
    model_db = measure.attenuation_db(blocker, measure.sine_fit(model_codes[-RECORD:], NOTCH_MHZ * 1e6,
                                                                loopbench.RATE)[0])
    print(f"sndr_db = {measure.sndr_db(window, loopbench.RATE, TONE_HZ, BAND):.2f}")
    print(f"model_sndr_db = {measure.sndr_db(model_codes[-RECORD:], loopbench.RATE, TONE_HZ, BAND):.2f}")
    print(f"blocker_atten_db = {transistor_db:.2f}")
    print(f"model_atten_db = {model_db:.2f}")
    print(f"agreement_db = {abs(transistor_db - model_db):.2f}")
    print(f"overload_cycles = {measure.overload_cycles(codes, RECORD)}")
    for name, value in loopbench.main_figures(table, vdd, edges, codes, RECORD).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    loopbench.main_guard(main)
