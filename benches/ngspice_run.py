"""Runs one ngspice deck for the project's command benches (ramp.py, cmp_scurve.py).

run(deck, log, who) runs `ngspice -b deck` in the signoff run folder ($SIGNOFF_DIR), writes its output to
log there, and exits with a message naming `who` when ngspice exits non-zero or prints an Error line or a
failed analysis. Returns the log's text.
"""
import os
import re
import subprocess
import sys

RUN = os.environ["SIGNOFF_DIR"]


def run(deck, log, who):
    path = os.path.join(RUN, log)
    with open(path, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=RUN, stdout=f, stderr=subprocess.STDOUT).returncode
    text = open(path).read()
    if rc != 0:
        sys.exit(f"{who}: ngspice failed on {deck} (exit {rc}); see {path}")
    errors = [l for l in text.splitlines() if re.match(r"^\s*Error", l) or "failed!" in l]
    if errors:
        sys.exit(f"{who}: {deck}: {errors[0].strip()}; see {path}")
    return text
