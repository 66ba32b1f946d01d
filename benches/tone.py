import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import loopbench, loopmodel, measure  # noqa: E402

CYCLES = 576
RECORD = 512
NOTCH_MHZ = 12.0
BLOCKER_DBFS = 10.0
TONE_DBFS = -3.0
TONE_HZ = 3 * loopbench.RATE / RECORD  # bin 3 of the record, 375 kHz
BAND = 1e6
SETTLE_CYCLES = 2000
PHASES = 16


def sndr(codes):
    return measure.sndr_db(codes, loopbench.RATE, TONE_HZ, BAND)


def main():
    env = loopbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # BLOCKER PHASE
    # The SNDR of a 512-sample record moves by some 20 dB with the blocker's phase against the tone, so
    # the run takes the phase at which the loop model gives its lower median SNDR over 16 phases.
    parameters = loopbench.start_parameters(env["SIGNOFF_CORNER"])
    words = loopmodel.read_table()[round(NOTCH_MHZ, 3)]
    tone = loopmodel.Tone(loopmodel.dbfs_to_codes(TONE_DBFS), TONE_HZ)
    phase, model_sndr, spread = loopmodel.median_phase(words, NOTCH_MHZ * 1e6, BLOCKER_DBFS, [tone], SETTLE_CYCLES,
                                                       CYCLES, RECORD, sndr, PHASES, parameters)
    (folder / "phases.txt").write_text("".join(f"{2 * np.pi * k / PHASES:.6f} {value:.2f}\n"
                                               for k, value in enumerate(spread)))

    # SETTLED STATE AND THE MODEL'S OWN RUN
    start = loopbench.settled_start(folder, ROOT, ["--notch-mhz", NOTCH_MHZ, "--level-dbfs", BLOCKER_DBFS,
                                                   "--tone-dbfs", TONE_DBFS, "--tone-hz", TONE_HZ,
                                                   "--cycles", SETTLE_CYCLES, "--following", CYCLES + 4,
                                                   "--phase-rad", phase], parameters)
    model = np.loadtxt(folder / "model.txt", skiprows=1, ndmin=2)
    if model.shape[0] < CYCLES + 1:
        loopbench.fail("the model's continuation is shorter than the transistor run")
    model_codes = model[1:CYCLES + 1, 1]
    if abs(sndr(model_codes[-RECORD:]) - model_sndr) > 0.01:
        loopbench.fail("the model's continuation does not repeat its run at the chosen phase")

    # REFERENCES AT THIS CORNER
    references = loopbench.settle_references(env, folder)

    # TRANSISTOR LOOP
    tones = [(start["blocker_amplitude_codes"] * loopbench.CODE_VOLTS, NOTCH_MHZ * 1e6, start["blocker_phase_rad"]),
             (start["tone0_amplitude_codes"] * loopbench.CODE_VOLTS, TONE_HZ, start["tone0_phase_rad"])]
    text = loopbench.deck(env, ROOT, CYCLES, tones, start, loopbench.SAVES, "dacnotch tone beside a blocker",
                          references, loopbench.EVENTS)
    loopbench.stage_logic(ROOT, folder)
    loopbench.run(text, folder)

    # FIGURES
    # The loop model runs on the start parameters, not on blocks characterised in this run, so its
    # figures are printed for comparison only.
    table = measure.read_table(folder / "record.txt", loopbench.SAVES)
    edges, codes = loopbench.codes_from_record(table, vdd, CYCLES)
    (folder / "codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    window = codes[-RECORD:]
    blocker = start["blocker_amplitude_codes"]
    transistor_db = measure.attenuation_db(blocker, measure.sine_fit(window, NOTCH_MHZ * 1e6, loopbench.RATE)[0])
    model_db = measure.attenuation_db(blocker, measure.sine_fit(model_codes[-RECORD:], NOTCH_MHZ * 1e6,
                                                                loopbench.RATE)[0])
    print(f"sndr_db = {sndr(window):.2f}")
    print(f"loop_model_sndr_db = {model_sndr:.2f}")
    print(f"loop_model_sndr_min_db = {min(spread):.2f}")
    print(f"loop_model_sndr_max_db = {max(spread):.2f}")
    print(f"blocker_phase_rad = {phase:.4f}")
    print(f"blocker_atten_db = {transistor_db:.2f}")
    print(f"loop_model_atten_db = {model_db:.2f}")
    print(f"overload_cycles = {measure.overload_cycles(codes, RECORD)}")
    for name, value in loopbench.main_figures(table, vdd, edges, codes, RECORD, folder).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    loopbench.main_guard(main)
