import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import null_codes


def write_rows(path, trim_offset_fc=0.0, eval_offset_fc=0.0, shuffle=False):
    # up current 9,900 + 100 per code, down 10,600: dc null at code 7
    lines = []
    for mode, offset in ((1, trim_offset_fc), (0, eval_offset_fc)):
        for code in range(4, 11):
            up, down = 9900 + 100 * code, 10600
            width_ns = 3.0 if mode else 0.5
            charge = (up - down) * 1e-9 * width_ns * 1e-9 * 1e15 + offset
            lines.append(f"null_row {mode} {code} {charge:.6g} {up} {down}")
    if shuffle:
        lines.reverse()
    path.write_text("\n".join(lines) + "\n")


def test_known_nulls(tmp_path):
    rows = tmp_path / "rows.txt"
    # -0.3 fC a cycle is 0.3 fC / (0.1 uA x 3 ns) = 1 lsb above the dc null
    write_rows(rows, trim_offset_fc=-0.3, eval_offset_fc=-0.5)
    found = null_codes.figures(null_codes.read_rows(rows))
    assert found["dc_null_code"] == pytest.approx(7.0)
    assert found["trim_null_code"] == pytest.approx(8.0)
    assert found["null_error_lsb"] == pytest.approx(1.0)
    assert found["eval_charge_fc"] == pytest.approx(-0.5)
    assert found["eval_skew_ps"] == pytest.approx(-0.5e-15 / 10.6e-6 * 1e12)


def test_sign_follows_the_offset(tmp_path):
    rows = tmp_path / "rows.txt"
    write_rows(rows, trim_offset_fc=0.3, eval_offset_fc=0.5, shuffle=True)
    found = null_codes.figures(null_codes.read_rows(rows))
    assert found["null_error_lsb"] == pytest.approx(-1.0)
    assert found["eval_skew_ps"] > 0


def test_no_crossing_fails(tmp_path):
    rows = tmp_path / "rows.txt"
    write_rows(rows, trim_offset_fc=5.0)
    with pytest.raises(ValueError, match="no zero crossing"):
        null_codes.figures(null_codes.read_rows(rows))


def test_garbled_and_missing_input_fail(tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_text("null_row 1 5 nan 1 2\n")
    with pytest.raises(ValueError):
        null_codes.read_rows(rows)
    rows.write_text("null_row 1 5 0.1 1\n")
    with pytest.raises(ValueError):
        null_codes.read_rows(rows)
    rows.write_text("null_row 1 5 0.1 1 2\nnull_row 1 6 0.2 1 2\n")
    with pytest.raises(ValueError, match="mode 0"):
        null_codes.read_rows(rows)
    with pytest.raises(FileNotFoundError):
        null_codes.read_rows(tmp_path / "absent.txt")
