"""Writing waves as the decks' wrdata does, and running a bench script on them."""

import os
import subprocess
import sys


def write_waves(path, waves):
    names = list(waves)
    rows = [" ".join(f"{name:<18}" for name in names)]
    rows += [" ".join(f"{value: .10e}" for value in row) for row in zip(*waves.values())]
    path.write_text("\n".join(rows) + "\n")


def run_script(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
