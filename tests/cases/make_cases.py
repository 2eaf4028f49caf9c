"""Writes the test inputs in this folder.

rc_ladder_ac.dat, rc_ladder_ac_single.dat and divider_tran.dat come from ngspice running cases.sp.
wrdata_bad_number.dat and wrdata_short_row.dat are the first rows of rc_ladder_ac.dat garbled on
purpose, with a letter inside a number and a row cut short, for the readers' error messages.
Run: python3 tests/cases/make_cases.py
"""
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
FROM_NGSPICE = ("rc_ladder_ac.dat", "rc_ladder_ac_single.dat", "divider_tran.dat")


def main():
    with tempfile.TemporaryDirectory() as work:
        done = subprocess.run(["ngspice", "-b", str(HERE / "cases.sp")], cwd=work, capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"ngspice failed on cases.sp (exit {done.returncode}):\n{done.stdout}{done.stderr}")
        for name in FROM_NGSPICE:
            if not (Path(work) / name).is_file():
                sys.exit(f"ngspice wrote no {name}")
            shutil.copy(Path(work) / name, HERE / name)
    rows = (HERE / "rc_ladder_ac.dat").read_text().splitlines(keepends=True)
    bad = rows[2].replace("-3.96366555e-02", "-3.9636655Se-02")
    if bad == rows[2]:
        sys.exit("rc_ladder_ac.dat row 3 no longer holds -3.96366555e-02 to garble")
    (HERE / "wrdata_bad_number.dat").write_text("".join(rows[:2]) + bad)
    cut = rows[1].rsplit(None, 1)[0]
    (HERE / "wrdata_short_row.dat").write_text(rows[0] + cut + " \n")


if __name__ == "__main__":
    main()
