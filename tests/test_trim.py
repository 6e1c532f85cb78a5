import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
import vcm_trim  # noqa: E402
from trim import floor, simulator  # noqa: E402
from trim.__main__ import main as trim_main  # noqa: E402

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
    readings = simulator.parse_readings((CASES / "vcm_trim_good.log").read_text(), [16, 17])
    assert readings[16] == (pytest.approx(0.59956624478), pytest.approx(1.2))
    assert readings[17] == (pytest.approx(0.60056504759), pytest.approx(1.2))
    assert trim.error_mv(readings[16]) == pytest.approx(-0.43375522)


def test_parse_missing_code_fails():
    with pytest.raises(trim.TrimError, match="no vcm_17, vref_17"):
        simulator.parse_readings((CASES / "vcm_trim_missing.log").read_text(), [16, 17])


def test_parse_garbled_number_fails():
    with pytest.raises(trim.TrimError, match="unreadable vcm at code 17"):
        simulator.parse_readings((CASES / "vcm_trim_garbled.log").read_text(), [16, 17])


def test_parse_ngspice_error_fails():
    with pytest.raises(trim.TrimError, match="ngspice reported"):
        simulator.parse_readings((CASES / "vcm_trim_error.log").read_text(), [16, 17])


def test_parse_empty_output_fails():
    with pytest.raises(trim.TrimError, match="no vcm_16"):
        simulator.parse_readings("", [16])


# search and choice

def test_known_offset_is_trimmed():
    read, calls = ladder(-7.3)
    result = trim.figures(trim.search(read))
    assert result["trim_code"] == 23
    assert result["untrimmed_error_mv"] == pytest.approx(-6.8)
    assert result["error_pct"] == pytest.approx(0.2 / 600 * 100)
    assert result["trim_step_mv"] == pytest.approx(1.0)
    assert calls[0] == [16, 17]
    assert sum(map(len, calls)) <= 6


def test_positive_offset_moves_code_down():
    read, _ = ladder(4.2)
    result = trim.figures(trim.search(read))
    assert result["trim_code"] == 11
    assert result["untrimmed_error_mv"] == pytest.approx(4.7)
    assert result["error_pct"] == pytest.approx(0.3 / 600 * 100)


@pytest.mark.parametrize("offset, code, residual", [(20.0, 0, 4.5), (-20.0, 31, -4.5)])
def test_best_code_at_either_end(offset, code, residual):
    read, calls = ladder(offset)
    readings = trim.search(read)
    result = trim.figures(readings)
    assert result["trim_code"] == code
    assert result["error_pct"] == pytest.approx(abs(residual) / 600 * 100)
    assert result["trim_step_mv"] == pytest.approx(1.0)
    assert len(calls) <= trim.MAX_ROUNDS


@pytest.mark.parametrize("centre, changes, code", [
    (19.4, {18: -1.9, 21: 2.0}, 19),
    (19.6, {18: -2.0, 21: 1.9}, 20),
])
def test_unequal_errors_in_both_orders(centre, changes, code):
    errors = {other: other - centre for other in trim.CODES} | changes
    result = trim.figures(trim.search(table(errors)))
    assert result["trim_code"] == code
    assert result["error_pct"] == pytest.approx(abs(code - centre) / 600 * 100)
    assert result["trim_step_mv"] == pytest.approx(1.0)


def test_step_beside_is_taken_towards_vref_half():
    errors = {15: -1.7, 16: -0.5, 17: 0.3, 18: 1.5}
    assert trim.choose(errors) == (17, 0.3, pytest.approx(0.8))
    errors[17] = -0.3
    assert trim.choose(errors) == (17, -0.3, pytest.approx(1.8))


def test_dead_buffer_fails():
    flat = {code: -599.0 for code in trim.CODES}
    with pytest.raises(trim.TrimError, match="step at the mid code"):
        trim.search(table(flat))


def test_search_is_bounded():
    # the mid step promises 0.6 mV a code and sends the search to code 31, the ladder above climbs 4.3 mV a code
    errors = {code: -30.0 + 0.6 * (code - 16) if code <= 17 else -29.4 + 4.3 * (code - 17) for code in trim.CODES}
    with pytest.raises(trim.TrimError, match="rounds"):
        trim.search(table(errors))


# ngspice runs

def fake_ngspice(case):
    return (sys.executable, "-c", "import sys; print(open(sys.argv[1]).read())", str(case))


def test_simulator_reads_log(tmp_path):
    read = simulator.simulator(tmp_path, tmp_path / "header", tmp_path / "cells", 1.8, fake_ngspice(CASES / "vcm_trim_good.log"))
    assert read([16, 17])[17][0] == pytest.approx(0.60056504759)
    deck = (tmp_path / "trim_round1.sp").read_text()
    assert "alter vtrim4 dc=1.8" in deck and "alter vtrim0 dc=1.8" in deck


def test_simulator_garbled_log_fails(tmp_path):
    read = simulator.simulator(tmp_path, tmp_path / "header", tmp_path / "cells", 1.8, fake_ngspice(CASES / "vcm_trim_garbled.log"))
    with pytest.raises(trim.TrimError, match="unreadable"):
        read([16, 17])


def test_simulator_exit_code_fails(tmp_path):
    read = simulator.simulator(tmp_path, tmp_path / "header", tmp_path / "cells", 1.8, (sys.executable, "-c", "raise SystemExit(1)"))
    with pytest.raises(trim.TrimError, match="exited with 1"):
        read([16, 17])


def test_trim_levels():
    assert simulator.trim_levels(16, 1.8) == [1.8, 0.0, 0.0, 0.0, 0.0]
    assert simulator.trim_levels(5, 1.62) == [0.0, 0.0, 1.62, 0.0, 1.62]
    with pytest.raises(trim.TrimError):
        simulator.trim_levels(32, 1.8)


def test_main_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vcm_trim.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def test_falling_ladder_fails():
    errors = {code: code - 19.4 for code in trim.CODES}
    errors[19] = -2.0
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search(table(errors))


def test_step_beside_out_of_range_fails():
    errors = {15: -1.7, 16: -0.5, 17: 0.3, 18: 3.5}
    with pytest.raises(trim.TrimError, match="step beside code 17"):
        trim.choose(errors | {17: -0.3})


def test_vref_out_of_tolerance_fails():
    read, _ = ladder(-3.0, vref=1.25)
    with pytest.raises(trim.TrimError, match="VREF reads 1.25 V"):
        trim.search(read)


# test-floor readings

def lot_lines(rows, header="die,code,vcm_v,vref_v"):
    return [header, *(",".join(str(field) for field in row) for row in rows)]


def sweep(die, offset_mv, step_mv=1.0, vref=1.2):
    return [(die, code, f"{vref / 2 + (offset_mv + step_mv * (code - 15.5)) / 1000:.7f}", vref) for code in trim.CODES]


def test_lot_trims_each_die():
    lot = floor.read_lot(lot_lines(sweep("w1_x3y4", -7.3) + sweep("w1_x3y5", 4.2)))
    assert list(lot) == ["w1_x3y4", "w1_x3y5"]
    results = {die: trim.figures(trim.search(floor.reader(readings))) for die, readings in lot.items()}
    assert results["w1_x3y4"]["trim_code"] == 23
    assert results["w1_x3y4"]["residual_mv"] == pytest.approx(0.2, abs=1e-4)
    assert results["w1_x3y5"]["trim_code"] == 11
    assert results["w1_x3y5"]["residual_mv"] == pytest.approx(-0.3, abs=1e-4)


@pytest.mark.parametrize("offset, code", [(20.0, 0), (-20.0, 31)])
def test_lot_die_at_either_end(offset, code):
    lot = floor.read_lot(lot_lines(sweep("edge", offset)))
    assert trim.figures(trim.search(floor.reader(lot["edge"])))["trim_code"] == code


def test_lot_header_in_other_order():
    lines = ["code,die,vref_v,vcm_v", *(f"{code},d1,{vref},{vcm}" for _, code, vcm, vref in sweep("d1", 1.2))]
    lot = floor.read_lot(lines)
    assert lot["d1"][16] == (pytest.approx(0.6017), 1.2)


@pytest.mark.parametrize("change, message", [
    (lambda rows: [row for row in rows if row[1] != 17], "no reading at code 17"),
    (lambda rows: [row if row[1] != 16 else (row[0], 16, "0.59a", 1.2) for row in rows], "VCM '0.59a' is not a number"),
    (lambda rows: [row if row[1] != 16 else (row[0], 16, "nan", 1.2) for row in rows], "not a finite number"),
    (lambda rows: [row if row[1] != 16 else (row[0], "sixteen", row[2], 1.2) for row in rows], "trim code 'sixteen'"),
    (lambda rows: [row if row[1] != 16 else (row[0], 32, row[2], 1.2) for row in rows], "trim code '32'"),
    (lambda rows: rows + [rows[3]], "second reading at code 3"),
    (lambda rows: [(*row[:3], 1.17) for row in rows], "VREF reads 1.17 V"),
    (lambda rows: [row if row[1] != 5 else (row[0], 5, "0.6100000", 1.2) for row in rows], "not monotonic"),
])
def test_lot_bad_input_fails(change, message):
    rows = change(sweep("d7", -3.0))
    with pytest.raises(trim.TrimError, match=message):
        lot = floor.read_lot(lot_lines(rows))
        trim.search(floor.reader(lot["d7"]))


def test_lot_step_out_of_range_fails():
    with pytest.raises(trim.TrimError, match="step at the mid code reads 3"):
        lot = floor.read_lot(lot_lines(sweep("d2", -3.0, step_mv=3.0)))
        trim.search(floor.reader(lot["d2"]))


@pytest.mark.parametrize("lines, message", [
    ([], "no readings"),
    (["die,code,vcm_v"], "header must name"),
    (["die,code,vcm_v,vref_v"], "no readings"),
    (["die,code,vcm_v,vref_v", "d1,16,0.6"], "3 fields"),
    (["die,code,vcm_v,vref_v", ",16,0.6,1.2"], "no die name"),
])
def test_lot_garbled_file_fails(lines, message):
    with pytest.raises(trim.TrimError, match=message):
        floor.read_lot(lines)


# command line

def test_command_line_writes_codes(tmp_path):
    readings = tmp_path / "lot.csv"
    readings.write_text("# lot 7, wafer 1\n" + "\n".join(lot_lines(sweep("a", -7.3) + sweep("b", 20.0))) + "\n")
    output = tmp_path / "codes.csv"
    assert trim_main([str(readings), "-o", str(output)]) == 0
    assert output.read_text().splitlines() == [
        "die,code,residual_mv,step_mv,untrimmed_mv",
        "a,23,0.2000,1.0000,-6.8000",
        "b,0,4.5000,1.0000,20.5000",
    ]


def test_command_line_bad_die_writes_nothing(tmp_path, capsys):
    rows = sweep("a", -7.3) + [row for row in sweep("b", 1.0) if row[1] != 16]
    readings = tmp_path / "lot.csv"
    readings.write_text("\n".join(lot_lines(rows)) + "\n")
    output = tmp_path / "codes.csv"
    assert trim_main([str(readings), "-o", str(output)]) == 1
    assert not output.exists()
    assert list(tmp_path.iterdir()) == [readings]
    error = capsys.readouterr().err
    assert "die b: no reading at code 16" in error and "nothing written" in error


def test_command_line_missing_file_fails(tmp_path, capsys):
    assert trim_main([str(tmp_path / "absent.csv")]) == 1
    assert "absent.csv" in capsys.readouterr().err


def test_command_line_runs_as_module(tmp_path):
    import subprocess
    readings = tmp_path / "lot.csv"
    readings.write_text("\n".join(lot_lines(sweep("c", 2.6))) + "\n")
    done = subprocess.run([sys.executable, "-m", "trim", str(readings)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[1] == "c,13,0.1000,1.0000,3.1000"


def test_deck_reads_at_another_temperature():
    deck = simulator.deck_text("h", "n", 1.8, [16], temperature=-40)
    assert deck.index("option temp=-40") < deck.index("op\n")
    assert "option temp" not in simulator.deck_text("h", "n", 1.8, [16])
