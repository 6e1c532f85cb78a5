import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vcm_trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ladder(offset_mv, step_mv=1.0, vref=1.2):
    """A reader for a straight ladder: VCM = VREF/2 + offset + step * (code - 15.5)."""
    calls = []

    def read(codes):
        calls.append(list(codes))
        return {code: (vref / 2 + (offset_mv + step_mv * (code - 15.5)) / 1000, vref) for code in codes}

    return read, calls


def table(errors_mv, vref=1.2):
    def read(codes):
        return {code: (vref / 2 + errors_mv[code] / 1000, vref) for code in codes}

    return read


# parsing

def test_parse_reads_each_code():
    readings = vcm_trim.parse_readings((CASES / "vcm_trim_good.log").read_text(), [16, 17])
    assert readings[16] == (pytest.approx(0.59956624478), pytest.approx(1.2))
    assert readings[17] == (pytest.approx(0.60056504759), pytest.approx(1.2))
    assert vcm_trim.error_mv(readings[16]) == pytest.approx(-0.43375522)


def test_parse_missing_code_fails():
    with pytest.raises(vcm_trim.TrimError, match="no vcm_17, vref_17"):
        vcm_trim.parse_readings((CASES / "vcm_trim_missing.log").read_text(), [16, 17])


def test_parse_garbled_number_fails():
    with pytest.raises(vcm_trim.TrimError, match="unreadable vcm at code 17"):
        vcm_trim.parse_readings((CASES / "vcm_trim_garbled.log").read_text(), [16, 17])


def test_parse_ngspice_error_fails():
    with pytest.raises(vcm_trim.TrimError, match="ngspice reported"):
        vcm_trim.parse_readings((CASES / "vcm_trim_error.log").read_text(), [16, 17])


def test_parse_empty_output_fails():
    with pytest.raises(vcm_trim.TrimError, match="no vcm_16"):
        vcm_trim.parse_readings("", [16])


# search and choice

def test_known_offset_is_trimmed():
    read, calls = ladder(-7.3)
    result = vcm_trim.figures(vcm_trim.search(read))
    assert result["trim_code"] == 23
    assert result["untrimmed_error_mv"] == pytest.approx(-6.8)
    assert result["error_pct"] == pytest.approx(0.2 / 600 * 100)
    assert result["trim_step_mv"] == pytest.approx(1.0)
    assert calls[0] == [16, 17]
    assert sum(map(len, calls)) <= 6


def test_positive_offset_moves_code_down():
    read, _ = ladder(4.2)
    result = vcm_trim.figures(vcm_trim.search(read))
    assert result["trim_code"] == 11
    assert result["untrimmed_error_mv"] == pytest.approx(4.7)
    assert result["error_pct"] == pytest.approx(0.3 / 600 * 100)


@pytest.mark.parametrize("offset, code, residual", [(20.0, 0, 4.5), (-20.0, 31, -4.5)])
def test_best_code_at_either_end(offset, code, residual):
    read, calls = ladder(offset)
    readings = vcm_trim.search(read)
    result = vcm_trim.figures(readings)
    assert result["trim_code"] == code
    assert result["error_pct"] == pytest.approx(abs(residual) / 600 * 100)
    assert result["trim_step_mv"] == pytest.approx(1.0)
    assert len(calls) <= vcm_trim.MAX_ROUNDS


@pytest.mark.parametrize("centre, changes, code", [
    (19.4, {18: -1.9, 21: 2.0}, 19),
    (19.6, {18: -2.0, 21: 1.9}, 20),
])
def test_unequal_errors_in_both_orders(centre, changes, code):
    errors = {other: other - centre for other in vcm_trim.CODES} | changes
    result = vcm_trim.figures(vcm_trim.search(table(errors)))
    assert result["trim_code"] == code
    assert result["error_pct"] == pytest.approx(abs(code - centre) / 600 * 100)
    assert result["trim_step_mv"] == pytest.approx(1.0)


def test_step_beside_is_taken_towards_vref_half():
    errors = {15: -1.7, 16: -0.5, 17: 0.3, 18: 1.5}
    assert vcm_trim.choose(errors) == (17, 0.3, pytest.approx(0.8))
    errors[17] = -0.3
    assert vcm_trim.choose(errors) == (17, -0.3, pytest.approx(1.8))


def test_dead_buffer_fails():
    flat = {code: -599.0 for code in vcm_trim.CODES}
    with pytest.raises(vcm_trim.TrimError, match="step at the mid code"):
        vcm_trim.search(table(flat))


def test_search_is_bounded():
    errors = {code: -19.0 + (code - 17) * (1.0 if code <= 17 else 0.1) for code in vcm_trim.CODES}
    errors[30] = errors[31] = -50.0
    with pytest.raises(vcm_trim.TrimError, match="rounds"):
        vcm_trim.search(table(errors))


# ngspice runs

def fake_ngspice(case):
    return (sys.executable, "-c", "import sys; print(open(sys.argv[1]).read())", str(case))


def test_simulator_reads_log(tmp_path):
    read = vcm_trim.simulator(tmp_path, tmp_path / "header", tmp_path / "cells", 1.8, fake_ngspice(CASES / "vcm_trim_good.log"))
    assert read([16, 17])[17][0] == pytest.approx(0.60056504759)
    deck = (tmp_path / "trim_round1.sp").read_text()
    assert "alter vtrim4 dc=1.8" in deck and "alter vtrim0 dc=1.8" in deck


def test_simulator_garbled_log_fails(tmp_path):
    read = vcm_trim.simulator(tmp_path, tmp_path / "header", tmp_path / "cells", 1.8, fake_ngspice(CASES / "vcm_trim_garbled.log"))
    with pytest.raises(vcm_trim.TrimError, match="unreadable"):
        read([16, 17])


def test_simulator_exit_code_fails(tmp_path):
    read = vcm_trim.simulator(tmp_path, tmp_path / "header", tmp_path / "cells", 1.8, (sys.executable, "-c", "raise SystemExit(1)"))
    with pytest.raises(vcm_trim.TrimError, match="exited with 1"):
        read([16, 17])


def test_trim_levels():
    assert vcm_trim.trim_levels(16, 1.8) == [1.8, 0.0, 0.0, 0.0, 0.0]
    assert vcm_trim.trim_levels(5, 1.62) == [0.0, 0.0, 1.62, 0.0, 1.62]
    with pytest.raises(vcm_trim.TrimError):
        vcm_trim.trim_levels(32, 1.8)


def test_main_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vcm_trim.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err
