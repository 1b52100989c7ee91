import json
import subprocess
import sys
from pathlib import Path

from fustap import model, plots
from test_model import parameters_dict
from test_model_bench import FREQUENCY, write_complex

ROOT = Path(__file__).resolve().parent.parent


def model_runs(folder, skip=None):
    for corner in plots.CORNERS:
        if corner == skip:
            continue
        run = folder / corner
        run.mkdir(parents=True)
        parameters = model.from_dict(parameters_dict())
        write_complex(run / "closed.txt", model.transfer(parameters, FREQUENCY))
        (run / "model_parameters.json").write_text(json.dumps(parameters_dict()))

def command(folder, tmp_path):
    return subprocess.run([sys.executable, "-m", "fustap.plots", "ac", str(folder), str(tmp_path / "corners.png"),
                           str(tmp_path / "model.png")], cwd=ROOT, capture_output=True, text=True)

def test_ac_plots(tmp_path):
    model_runs(tmp_path / "runs")
    result = command(tmp_path / "runs", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "corners.png").stat().st_size > 0
    assert (tmp_path / "model.png").stat().st_size > 0

def test_ac_plots_need_every_corner(tmp_path):
    model_runs(tmp_path / "runs", skip="ss_cold")
    result = command(tmp_path / "runs", tmp_path)
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert not (tmp_path / "corners.png").exists()
