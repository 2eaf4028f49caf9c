import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402


def write_run(top, skip=None, miss=None):
    """A sign-off folder with a figure for every row at every corner, each at the middle of its limits."""
    (top / "ganta.tree").write_text("the tree of commit 0000000\n")
    for config, folder in (("signoff/ganta.toml", "ganta"), ("signoff/ganta_core.toml", "ganta_core")):
        lines = ["row,where,value,unit,netlist"]
        for row in datasheet.rows_of(config):
            if row["name"] == skip:
                continue
            low, high = row.get("min"), row.get("max")
            value = (low + high) / 2 if low is not None and high is not None else (low if high is None else high)
            if row["name"] == miss:
                value = (high + 1) if high is not None else (low - 1)
            places = [f"tt_sample_{k}" for k in range(1, row["samples"] + 1)] if row.get("samples") else datasheet.CORNERS
            lines += [f"{row['name']},{where},{value},,configured" for where in places]
        (top / folder / "spec").mkdir(parents=True)
        (top / folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_table_has_every_row(tmp_path):
    write_run(tmp_path)
    text = datasheet.table(tmp_path)
    assert "the tree of commit 0000000" in text
    for config in ("signoff/ganta.toml", "signoff/ganta_core.toml"):
        for row in datasheet.rows_of(config):
            assert f"   * - {row['name']}" in text
    assert "16 samples" in text
    assert "(missed)" not in text.split("list-table")[1]


def test_a_miss_is_marked(tmp_path):
    write_run(tmp_path, miss="thd")
    rows = datasheet.table(tmp_path).split("   * - ")
    (thd,) = [row for row in rows if row.startswith("thd\n")]
    assert thd.count("(missed)") == len(datasheet.CORNERS)


def test_a_missing_row_fails(tmp_path):
    write_run(tmp_path, skip="noise")
    with pytest.raises(ValueError, match="noise"):
        datasheet.table(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.table(tmp_path)
    (tmp_path / "ganta.tree").write_text("the tree of commit 0000000\n")
    with pytest.raises(FileNotFoundError, match="values.csv"):
        datasheet.table(tmp_path)


def test_a_garbled_value_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "ganta" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("\nf0,tt,", "\nf0,tt,x", 1))
    with pytest.raises(ValueError, match="unreadable"):
        datasheet.table(tmp_path)
