"""Logic bench of ludra_judge: compiles the testbench with Icarus in $SIGNOFF_DIR and runs it."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SOURCES = ["tb/judge_tb.sv", "tb/judge_model.sv", "rtl/ludra_judge.sv"]
FIGURES = ["failures", "cases", "reset_unknowns"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", "judge_tb.vvp"] + [str(ROOT / name) for name in SOURCES],
        cwd=folder, capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"logic: iverilog failed with {compiled.returncode}")

    ran = subprocess.run(["vvp", "-n", "judge_tb.vvp"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    (folder / "logic.log").write_text(ran.stdout + ran.stderr)
    sys.stdout.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"logic: vvp failed with {ran.returncode}")

    # each figure exactly once, or the bench fails
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", ran.stdout, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"logic: {name} printed {len(found)} times")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.2f}")


if __name__ == "__main__":
    main()
