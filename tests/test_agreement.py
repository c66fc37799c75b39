import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "blocks" / "agreement.py"


def write_spec(spec, channel_logs):
    linearity = spec / "linearity" / "tt"
    linearity.mkdir(parents=True)
    # an amplifier on the nominal line and a filter of unit gain read exactly
    sweep = "".join(f"{t} {0.330 + 0.00655 * (t + 40)}\n" for t in range(-40, 126))
    (linearity / "linearity_dc.dat").write_text(sweep)
    (linearity / "filter_points.dat").write_text(
        "".join(f"{t} {v} {v}\n" for t in (27, -40, 125) for v in (0.5, 1.2)))
    model = spec / "model" / "tt"
    model.mkdir(parents=True)
    # the model reads 0.05 C high at every degree
    (model / "model_sweep.dat").write_text("# temperature_c model_out_v transistors_out_v error_c\n" + "".join(
        f"{t} {0.330 + 0.00655 * (t + 40.05)} {0.330 + 0.00655 * (t + 40)} 0.05\n" for t in range(-40, 126)))
    for name, text in channel_logs.items():
        folder = spec / "channel" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def run(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


def test_signed_errors_and_difference(tmp_path):
    write_spec(tmp_path, {
        "tt": "die_c = 27\nreading_c = 27.1\n",
        "tt_temp_27": "die_c = 27\nreading_c = 27.1\n",
        "tt_temp_-40": "die_c = -40\nreading_c = -40.2\n",
    })
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [line.split()[:7] for line in result.stdout.splitlines()[1:]]
    assert rows == [["tt", "-40", "-0.200", "+0.000", "0.200", "+0.050", "+0.250"],
                    ["tt", "27", "+0.100", "+0.000", "0.100", "+0.050", "-0.050"]]


def test_missing_reading_fails(tmp_path):
    write_spec(tmp_path, {"tt": "die_c = 27\n"})
    result = run(tmp_path)
    assert result.returncode != 0
    assert "reading_c missing" in result.stderr


def test_missing_model_sweep_fails(tmp_path):
    write_spec(tmp_path, {"tt": "die_c = 27\nreading_c = 27.1\n"})
    (tmp_path / "model" / "tt" / "model_sweep.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "model_sweep.dat" in result.stderr
