import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dacnotch import loopbench, measure  # noqa: E402

CYCLES = 150
JUDGED = 100
NOTCH_MHZ = 12.0
LEVEL_DBFS = 10.0


def main():
    env = loopbench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # SETTLED STATE FROM THE MODEL
    start = loopbench.settled_start(folder, ROOT, ["--notch-mhz", NOTCH_MHZ, "--level-dbfs", LEVEL_DBFS],
                                    loopbench.start_parameters(env["SIGNOFF_CORNER"]))

    # REFERENCES AT THIS CORNER
    references = loopbench.settle_references(env, folder)

    # TRANSISTOR LOOP
    amplitude = start["blocker_amplitude_codes"] * loopbench.CODE_VOLTS
    tones = [(amplitude, NOTCH_MHZ * 1e6, start["blocker_phase_rad"])]
    text = loopbench.deck(env, ROOT, CYCLES, tones, start, loopbench.SAVES, "dacnotch loop with a blocker",
                          references, loopbench.EVENTS)
    loopbench.stage_logic(ROOT, folder)
    loopbench.run(text, folder)

    # FIGURES
    table = measure.read_table(folder / "record.txt", loopbench.SAVES)
    edges, codes = loopbench.codes_from_record(table, vdd, CYCLES)
    (folder / "codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    amplitude_out, _, _ = measure.sine_fit(codes[-JUDGED:], NOTCH_MHZ * 1e6, loopbench.RATE)
    figures = loopbench.main_figures(table, vdd, edges, codes, JUDGED, folder)
    print(f"overload_cycles = {measure.overload_cycles(codes, JUDGED)}")
    print(f"blocker_atten_db = {measure.attenuation_db(start['blocker_amplitude_codes'], amplitude_out):.2f}")
    print(f"hold_v = {references['hold']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    loopbench.main_guard(main)
