import shutil
from pathlib import Path

import pytest

from abocfia import logic

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "logic_vvp.log").read_text()


def test_parse_known_answer():
    assert logic.parse(LOG) == 3
    assert logic.parse(LOG.replace("failures = 3", "failures = 0")) == 0


@pytest.mark.parametrize("garbled", [
    LOG.replace("failures = 3", "failures = x"),
    LOG.replace("failures = 3", "failures = -3"),
    LOG.replace("failures = 3", "failures =\nfailures = 3"),
    LOG.replace("failures = 3", "failures = 3\nfailures = 0"),
    LOG.replace("vectors = 256", "vectors = 128"),
    LOG.replace("vectors = 256", "vectors = many"),
])
def test_parse_garbled_fails(garbled):
    with pytest.raises(logic.LogicError):
        logic.parse(garbled)


@pytest.mark.parametrize("missing", ["failures = 3\n", "vectors = 256\n", "$finish called"])
def test_parse_missing_line_fails(missing):
    with pytest.raises(logic.LogicError):
        logic.parse(LOG.replace(missing, ""))


def test_parse_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse("")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.run(tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "ctrl.sv"
    broken.write_text("module ctrl (input logic RANGE;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [logic.SOURCES[0], broken])
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run(tmp_path)


def test_real_bench_passes(tmp_path):
    # iverilog missing must fail here, not skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    assert logic.run(tmp_path) == 0


@pytest.mark.parametrize("old, new", [
    ("TRIM[4] ? TRIM[3:0] : ~TRIM[3:0]", "TRIM[3:0]"),
    ("assign SGNB = ~TRIM[4];", "assign SGNB = 1'bz;"),
    ("assign G40B = ~RANGE;", "assign G40B = RANGE;"),
])
def test_real_bench_catches_a_wrong_block(tmp_path, monkeypatch, old, new):
    source = logic.SOURCES[1].read_text()
    assert old in source
    wrong = tmp_path / "ctrl.sv"
    wrong.write_text(source.replace(old, new))
    monkeypatch.setattr(logic, "SOURCES", [logic.SOURCES[0], wrong])
    assert logic.run(tmp_path) > 0
