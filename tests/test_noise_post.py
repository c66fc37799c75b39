import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "noise_post.py"

PNP = "q.x1.x4.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
RESISTOR = "r.x2.x0.rbody"
MOS = "m.x3.msky130_fd_pr__pfet_01v8_lvt"


def parts(devices):
    lines = ["inoise_total = 1.0e-03", "onoise_total = 5.0e-04"]
    for name, sources in devices.items():
        total = sum(value ** 2 for value in sources.values()) ** 0.5
        lines.append(f"onoise_total_{name} = {total:.10e}")
        lines += [f"onoise_total_{name}_{source} = {value:.10e}" for source, value in sources.items()]
    return "\n".join(lines) + "\n"


def run_post(folder, text=None):
    if text is not None:
        (folder / "noise_parts.txt").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(stdout):
    found = {}
    for line in stdout.strip().splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    return found


def test_groups_sum_in_power(tmp_path):
    text = parts({
        PNP: {"1overf": 3e-6, "ic": 4e-6},
        PNP.replace("x4", "x5"): {"1overf": 12e-6},
        RESISTOR: {"thermal": 2e-6},
        RESISTOR.replace("x2", "x7"): {"thermal": 1e-6, "1overf": 0.0},
        MOS: {"1overf": 50e-6, "id": 20e-6},
    })
    result = run_post(tmp_path, text)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["noise_pnp_uv"] == pytest.approx(13.0, rel=1e-6)
    assert found["noise_poly_uv"] == pytest.approx(5 ** 0.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_devices_in_both_orders(tmp_path, order):
    devices = [(PNP, {"1overf": 8e-6}), (PNP.replace("x4", "x9"), {"1overf": 6e-6}), (RESISTOR, {"thermal": 1e-6})]
    result = run_post(tmp_path, parts(dict(devices[::order])))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["noise_pnp_uv"] == pytest.approx(10.0, rel=1e-6)


def test_missing_pnp_fails(tmp_path):
    result = run_post(tmp_path, parts({RESISTOR: {"thermal": 2e-6}, MOS: {"id": 1e-6}}))
    assert result.returncode != 0
    assert "pnp_05v5" in result.stderr


def test_silent_resistor_fails(tmp_path):
    result = run_post(tmp_path, parts({PNP: {"1overf": 3e-6}, RESISTOR: {"thermal": 0.0}}))
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not written" in result.stderr


def test_garbled_value_fails(tmp_path):
    text = parts({PNP: {"1overf": 3e-6}, RESISTOR: {"thermal": 2e-6}}).replace("3.0000000000e-06", "3.0e-0x")
    result = run_post(tmp_path, text)
    assert result.returncode != 0


def test_empty_file_fails(tmp_path):
    result = run_post(tmp_path, "")
    assert result.returncode != 0
