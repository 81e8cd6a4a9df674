# Shared test helpers

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_measure(module, file_name, text, vdd=None):
    """Run a measurement module on one input file in a fresh run folder."""
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, file_name), "w") as handle:
                handle.write(text)
        env = dict(os.environ, SIGNOFF_DIR=folder)
        if vdd is not None:
            env["SIGNOFF_VDD"] = vdd
        result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr
