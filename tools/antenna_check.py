import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools/antenna.tcl"
FINISHED = "antennacheck finished."
COUNT = re.compile(r"^antenna errors = (\d+)$", re.M)
ERROR = re.compile(r"^Feedback #\d+: (.*antenna.*)$", re.M | re.I)


class AntennaError(Exception):
    pass


def verdict(log):
    """Violations listed in a log of tools/antenna.tcl; a log that did not finish fails."""
    if FINISHED not in log:
        raise AntennaError("the antenna check did not finish")
    counts = COUNT.findall(log)
    if len(counts) != 1:
        raise AntennaError("the antenna check printed no error count")
    errors = int(counts[0])
    listed = ERROR.findall(log)
    if errors != len(listed):
        raise AntennaError(f"{errors} antenna errors counted but {len(listed)} listed")
    return listed


def run(cell, folder):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            cwd=folder, env={**os.environ, "ANTENNA_CELL": cell},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{cell}.antenna.log").write_text(log)
    return log


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: antenna_check.py CELL [FOLDER]")
    cell = argv[1]
    folder = pathlib.Path(argv[2] if len(argv) > 2 else ROOT / "build/layout")
    if not (folder / f"{cell}.mag").is_file():
        print(f"{cell}: no {folder / (cell + '.mag')}", file=sys.stderr)
        return 1
    try:
        listed = verdict(run(cell, folder))
    except (AntennaError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"{cell}: antenna check failed: {error}", file=sys.stderr)
        return 1
    for line in listed:
        print(f"{cell}: {line}")
    print(f"{cell}: {len(listed)} antenna violations")
    return 1 if listed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
