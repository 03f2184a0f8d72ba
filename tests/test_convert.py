#-------------------------------------------------------------------------------
# test_convert.py  convert bench's flow on stand-in conversions
#-------------------------------------------------------------------------------
import pytest

from revramp import convert, converter, model, ngspice
from test_model import SETS, cycle_values, known_results, stage

OFFSETS = {4: 10, 8: 1, 9: -1}


def converted(points, folder, workers=None, **deck):
    codes = [min(max(round(converter.ideal_code(level)) + OFFSETS.get(code, 0), 0), 1023) for _, level, code in points]
    return codes, [1.0] * len(points)


def fitted(jobs, workers=None):
    names = [name for _, _, name, _ in jobs]
    table = dict(zip([name for _, _, name, _ in model.fit_jobs(".")], known_results(SETS)))
    gain, offset, bow, dac = SETS["A"]
    for name in names:
        if name not in table:
            code = int(name.rsplit("code", 1)[1])
            table[name] = cycle_values(stage(converter.VCM - 0.0007, 0, gain, offset - 0.003 * (code - 8), bow, dac))
    return [(table[name], 2.0) for name in names]


def test_corner_run_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(convert, "convert", converted)
    monkeypatch.setattr(ngspice, "run_many", fitted)
    assert convert.main([]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert figures["trim_code"] == "9"
    assert float(figures["code_error_lsb"]) == pytest.approx(1.429, abs=1e-3)
    assert "model_shift_code9_mv" in figures
    assert int(figures["model_diff_lsb"]) >= 0
    assert figures["beyond_below_distance"] == "0" and figures["beyond_above_distance"] == "0"
    assert "cpu_min" in figures


def test_level_run_converts_at_the_trim_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    asked = []

    def counted(points, folder, workers=None, **deck):
        asked.append((len(points), workers))
        return converted(points, folder, workers, **deck)

    monkeypatch.setattr(convert, "convert", counted)
    monkeypatch.setattr(ngspice, "run_many", lambda jobs, workers=None: pytest.fail("no fit with --level"))
    assert convert.main(["--level", "0.9", "--workers", "3"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["trim_code"] == "9"
    assert figures["code"] == "511" and figures["ideal_code"] == "512" and figures["error_lsb"] == "-1"
    assert figures["conversions"] == "7"
    assert float(figures["cpu_min"]) == pytest.approx(7 / 60, abs=1e-2)
    assert asked == [(4, 3), (2, 3), (1, 3)]


def test_level_run_takes_workers_from_the_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CONVERT_WORKERS", "2")
    asked = []

    def counted(points, folder, workers=None, **deck):
        asked.append(workers)
        return converted(points, folder, workers, **deck)

    monkeypatch.setattr(convert, "convert", counted)
    assert convert.main(["--level", "1.15"]) == 0
    assert set(asked) == {2}
    assert "ideal_code = 768" in capsys.readouterr().out


def test_trim_option_is_gone():
    with pytest.raises(SystemExit):
        convert.main(["--level", "0.9", "--trim", "7"])


def test_sample_run_fits_no_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setattr(convert, "convert", converted)
    monkeypatch.setattr(ngspice, "run_many", lambda jobs, workers=None: pytest.fail("no fit in a sample"))
    assert convert.main([]) == 0
    out = capsys.readouterr().out
    assert "model_diff_lsb" not in out and "trim_code = 9" in out
