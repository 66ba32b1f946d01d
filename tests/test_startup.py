import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"
NAMES = ("qref_ratio", "qref_settle_us", "ladder_ratio", "ladder_settle_us", "bias_ratio", "bias_settle_us",
         "vcm_settle_us", "cm_ratio", "cm_settle_us")
PINS = {"vdacpin": 12.5e-6, "vcdacpin": 12.5e-6, "vqrefpin": 12.5e-6, "vopamppin": 25e-6, "vflashpin": 25e-6,
        "vown": 80e-6}


def control_section():
    lines = DECK.read_text().splitlines()
    return "\n".join(lines[lines.index(".control"):lines.index(".endc") + 1])


def ramp(final, settled_at, start=0.0):
    """Zero until start, then a straight rise to final at settled_at, then flat."""
    return f"pwl(0 0 {start:.6e} 0 {settled_at:.6e} {final:.6e} 20u {final:.6e})"


def waveforms(**changes):
    """Every waveform that the control section reads, each settled early unless changed."""
    values = {"hold": ramp(0.24, 1.0e-6), "vtop": ramp(30e-6, 1.0e-6), "vbottom": ramp(30e-6, 1.0e-6),
              "vcm": ramp(0.9, 1.0e-6), "outp": ramp(0.9, 1.0e-6), "outn": ramp(0.9, 1.0e-6)}
    values.update({pin: ramp(current, 1.0e-6) for pin, current in PINS.items()})
    values.update(changes)
    return values


def circuit(values):
    lines = ["startup measurement on set waveforms",
             "vclk clock_source 0 pulse(0 1.8 7.8125n 100p 100p 7.7125n 15.625n)",
             "rclk clock_source 0 1k",
             ".subckt held_node ground",
             f"vhold hold ground {values['hold']}",
             ".ends",
             "xqref 0 held_node"]
    for name in ["vtop", "vbottom"] + list(PINS):
        lines += [f"{name} {name}_node 0 0", f"i{name} 0 {name}_node {values[name]}"]
    for node in ("vcm", "outp", "outn"):
        lines += [f"v{node}_source {node} 0 {values[node]}"]
    return "\n".join(lines)


def run(tmp_path, values):
    deck = tmp_path / "startup.sp"
    deck.write_text(circuit(values) + "\n" + control_section() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        if name in NAMES:
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stdout + done.stderr


def test_settled_waveforms_give_unity_and_their_settling_times(tmp_path):
    code, figures, log = run(tmp_path, waveforms(hold=ramp(0.24, 2.0e-6), vcm=ramp(0.9, 3.0e-6),
                                                 outp=ramp(0.9, 3.5e-6), outn=ramp(0.9, 3.5e-6)))
    assert code == 0, log
    assert figures["qref_ratio"] == [pytest.approx(1.0, abs=1e-4)]
    assert figures["ladder_ratio"] == [pytest.approx(1.0, abs=1e-4)] * 2
    assert figures["bias_ratio"] == [pytest.approx(1.0, abs=1e-4)] * 6
    assert figures["cm_ratio"] == [pytest.approx(1.0, abs=1e-4)]
    # 1 % short of the final value on a straight rise is 99 % of the way to its end
    assert figures["qref_settle_us"] == [pytest.approx(1.98, abs=0.011)]
    assert figures["vcm_settle_us"] == [pytest.approx(2.97, abs=0.011)]
    assert figures["cm_settle_us"] == [pytest.approx(3.465, abs=0.011)]
    assert figures["ladder_settle_us"] == [pytest.approx(0.99, abs=0.011)]


def test_ratio_at_four_microseconds_against_the_late_value(tmp_path):
    high = "pwl(0 0 1u 26.5e-6 4.5u 26.5e-6 4.6u 25e-6 20u 25e-6)"
    code, figures, log = run(tmp_path, waveforms(vopamppin=high))
    assert code == 0, log
    assert figures["bias_ratio"][3] == pytest.approx(1.06, abs=1e-3)
    # 1 % above the late value at 4.583 us on the way down
    assert figures["bias_settle_us"] == [pytest.approx(4.583, abs=0.011)]


def test_held_voltage_ratio_uses_the_last_period_before_four_microseconds(tmp_path):
    # 1.2 % high in the period before 4 us, which moves the 16 periods before by only 0.075 %
    hold = "pwl(0 0 1u 0.24 3.984375u 0.24 3.9844u 0.24288 3.99997u 0.24288 4.0u 0.24 20u 0.24)"
    code, figures, log = run(tmp_path, waveforms(hold=hold))
    assert code == 0, log
    assert figures["qref_ratio"] == [pytest.approx(1.012, abs=1e-3)]


@pytest.mark.parametrize("slow", ["vtop", "vbottom"])
def test_slowest_ladder_side_sets_the_settling_time(tmp_path, slow):
    code, figures, log = run(tmp_path, waveforms(**{slow: ramp(30e-6, 2.5e-6)}))
    assert code == 0, log
    assert figures["ladder_settle_us"] == [pytest.approx(2.475, abs=0.011)]


@pytest.mark.parametrize("slow", ["vdacpin", "vown"])
def test_slowest_bias_current_sets_the_settling_time(tmp_path, slow):
    code, figures, log = run(tmp_path, waveforms(**{slow: ramp(PINS[slow], 3.0e-6)}))
    assert code == 0, log
    assert figures["bias_settle_us"] == [pytest.approx(2.97, abs=0.011)]


def test_missing_bias_current_fails(tmp_path):
    code, figures, log = run(tmp_path, waveforms(vflashpin="dc 0"))
    assert code != 0
    assert "no current in vflashpin" in log


def test_held_voltage_still_moving_fails(tmp_path):
    code, figures, log = run(tmp_path, waveforms(hold="pwl(0 0 1u 0.2 4.25u 0.22 20u 0.22)"))
    assert code != 0
    assert "held voltage still moving" in log
    assert "qref_ratio" not in figures


def test_absent_held_voltage_fails(tmp_path):
    code, figures, log = run(tmp_path, waveforms(hold="dc 0"))
    assert code != 0
    assert "held voltage settled at" in log
    assert not figures


def test_reversed_ladder_current_fails(tmp_path):
    code, figures, log = run(tmp_path, waveforms(vtop=ramp(-30e-6, 1.0e-6)))
    assert code != 0
    assert "ladder current through vtop" in log
