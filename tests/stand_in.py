# ----------------------------------------------------------------------------
# stand_in.py     a stand-in ngspice for tests of the benches
# ----------------------------------------------------------------------------
import os


# A script called ngspice, first on PATH, which prints `log` and the file
# `log_file` when given, copies `waves` to waves.txt in its folder when given,
# and exits with `code`
def stand_in_ngspice(tmp_path, monkeypatch, code: int, log: str, waves=None, log_file=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    lines = ["#!/bin/sh", f"echo '{log}'"]
    if log_file is not None:
        lines.append(f"cat '{log_file}'")
    if waves is not None:
        lines.append(f"cp '{waves}' waves.txt")
    lines.append(f"exit {code}")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
