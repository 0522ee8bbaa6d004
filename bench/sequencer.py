import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402

SOURCES = ["rtl/buka_sequencer.sv", "tests/sequencer_tb.sv"]
TOP = "sequencer_tb"
# The RTL has no delays and so no timescale, which Icarus warns about with -Wall.
COMPILE_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
FIGURES = {"failures": int, "unknown_outputs": int, "ready_ns": float}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise host.BenchError(f"{name} not found on PATH")
    return path


def figures(log):
    """Each figure must be printed exactly once, as 'name = number'."""
    values = {}
    for name, kind in FIGURES.items():
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise host.BenchError(f"{name} printed {len(found)} times, see {TOP}.log")
        try:
            values[name] = kind(found[0])
        except ValueError:
            values[name] = None
        if values[name] is None or not math.isfinite(values[name]):
            raise host.BenchError(f"{name} = {found[0]} is not a number, see {TOP}.log")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer_tb"))

    def work():
        folder.mkdir(parents=True, exist_ok=True)
        iverilog, vvp = tool("iverilog"), tool("vvp")
        for source in SOURCES:
            if not Path(source).is_file():
                raise host.BenchError(f"{source} is missing; run from the project root")
        image = folder / f"{TOP}.vvp"
        image.unlink(missing_ok=True)

        # COMPILE
        sources = [str(Path(source).resolve()) for source in SOURCES]
        compiled = subprocess.run([iverilog, *COMPILE_FLAGS, "-s", TOP, "-o", str(image), *sources],
                                  capture_output=True, text=True)
        (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0 or not image.is_file():
            raise host.BenchError(f"iverilog failed, see {folder / 'compile.log'}")

        # SIMULATE
        # -n turns $stop into $finish, so a stop cannot leave vvp waiting at its prompt.
        try:
            run = subprocess.run([vvp, "-n", image.name], cwd=folder, capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL, timeout=300)
        except subprocess.TimeoutExpired:
            raise host.BenchError("vvp ran over 300 s") from None
        log = run.stdout + run.stderr
        (folder / f"{TOP}.log").write_text(log)
        if run.returncode != 0:
            raise host.BenchError(f"vvp exited with {run.returncode}, see {TOP}.log")
        if "$finish called" not in log:
            raise host.BenchError(f"the bench did not reach $finish, see {TOP}.log")

        values = figures(log)
        return {"failures": str(values["failures"]), "unknown_outputs": str(values["unknown_outputs"]),
                "ready_ns": f"{values['ready_ns']:.3f}"}

    return host.run_bench("sequencer", work)


if __name__ == "__main__":
    sys.exit(main())
