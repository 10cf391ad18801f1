import contextlib
import io
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "tools"))
import cut_check  # noqa: E402

# Each run starts klayout afresh, so the tests run every check in one process and
# read back each one's exit code and output.
results = {}
for name, argv in json.load(sys.stdin).items():
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        try:
            code = cut_check.main(["cut_check.py", *argv])
        except SystemExit as stop:
            code = stop.code
    results[name] = [code, output.getvalue()]
json.dump(results, sys.stdout)
