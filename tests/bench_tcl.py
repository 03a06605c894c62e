import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(folder, bench, script):
    """Output of script run by tclsh in folder after bench/sim.tcl and bench/BENCH.tcl."""
    path = folder / "case.tcl"
    path.write_text(f"set ::env(SIGNOFF_DIR) {{{folder}}}\n"
                    f"source {ROOT}/bench/sim.tcl\nsource {ROOT}/bench/{bench}.tcl\n{script}\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout
