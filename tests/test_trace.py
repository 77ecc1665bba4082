"""The model program's training trace (+job=train +trace=FILE) on the logic bench's synthetic lane
(tests/cases/model_params_logic.txt): a row a word clock from the job's start, ending on the trims
and boost that the program prints; a trace it cannot write stops it."""
import csv
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "sagmar_model"
PARAMS = ROOT / "tests" / "cases" / "model_params_logic.txt"
HEADER = ["time_us", "trim_d0", "trim_d1", "trim_e0", "trim_e1", "trim_m", "code_data", "code_margin", "boost"]


@pytest.fixture(scope="module")
def model():
    run = subprocess.run(["make", "-s", "build/model/sagmar_model"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return MODEL


def train(model, out, trace):
    return subprocess.run([str(model), f"+params={PARAMS}", "+job=train", "+seed=1", f"+out={out}",
                           f"+trace={trace}", "+boost=3"], capture_output=True, text=True, cwd=out)


def test_trace_ends_on_the_trained_codes(model, tmp_path):
    run = train(model, tmp_path, tmp_path / "trace.csv")
    assert run.returncode == 0, run.stdout
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    with open(tmp_path / "trace.csv", newline="") as f:
        rows = list(csv.reader(f))
    assert rows[0] == HEADER
    body = [[float(x) for x in r] for r in rows[1:]]
    words = re.search(r"training trace: (\d+) word clocks", run.stdout)
    assert words and int(words.group(1)) == len(body)
    # a row a word clock of 8 ns, as many as the train job's words (training_us = words x 8 ns)
    assert [r[0] for r in body[:3]] == [0.0, 0.008, 0.016]
    assert len(body) == round(float(printed["training_us"]) / 0.008)
    last = dict(zip(HEADER, body[-1]))
    for name in ("trim_d0", "trim_d1", "trim_e0", "trim_e1", "trim_m", "boost"):
        assert int(last[name]) == int(printed[name]), name
    # calibration moved the trims: the first row is the reset's 0 on every latch, and the typed
    # offsets of the synthetic lane leave some trims away from 0
    assert all(v == 0 for v in body[0][1:6])
    assert any(int(last[f"trim_{n}"]) != 0 for n in ("d0", "d1", "e0", "e1", "m"))
    assert all(0 <= r[6] <= 63 and 0 <= r[7] <= 63 for r in body)


def test_unwritable_trace_stops_the_program(model, tmp_path):
    run = train(model, tmp_path, tmp_path / "no_such_folder" / "trace.csv")
    assert run.returncode != 0
    assert "cannot write" in run.stdout
