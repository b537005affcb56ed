"""Self-test bench: the whole filter in test mode with ludra_judge in d_cosim, beside the model's period.

Run by signoff from the project's root as `python3 -m ludra.selftest_bench`, once for each corner
and mismatch sample, in $SIGNOFF_DIR.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import model, post
from .blocks import BlockError, block_parameters, echoed, run_deck, signoff_files
from .wave import WaveformError, read_table

DECK = Path("benches/selftest.sp")
JUDGE_SOURCES = [Path("benches/ludra_judge_cosim.sv"), Path("rtl/ludra_judge.sv")]
JUDGE_IMAGE = "ludra_judge"


def deck_text(root, header, netlist):
    """The committed deck with signoff's header and cells, and the project's includes made absolute."""
    lines = (root / DECK).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(benches/\S+)", lambda m: f".include {root / m.group(1)}", line)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def compile_judge(root, folder):
    command = ["iverilog", "-g2012", "-o", JUDGE_IMAGE] + [str(root / source) for source in JUDGE_SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"iverilog failed ({result.returncode}): {result.stderr.strip()[:400]}")


def header_trtol(header):
    """The truncation tolerance that signoff's header gives every whole-filter bench."""
    found = re.findall(r"\btrtol=(\S+)", Path(header).read_text(), re.IGNORECASE)
    if not found:
        raise WaveformError(f"{header}: no trtol in signoff's options")
    return f"{float(found[-1]):g}"


def simulate(folder, text, trtol):
    """Run the deck, whose xtrtol must give it the truncation tolerance of the other benches."""
    run = run_deck(folder, "run", text)
    if f"Override trtol to {trtol}" not in run.log:
        raise WaveformError(f"ngspice did not keep trtol at {trtol}, the other benches' value, "
                            "for the deck with the judge's A devices")
    return run


def up_to(table, stop):
    """The table without the points that linearize adds past a run stopped early."""
    keep = table["time"] <= stop
    return {name: values[keep] for name, values in table.items()}


def judge_trace(path):
    """The judge's done and count after each change, from the VCD that eprvcd wrote: [(time, done, count)]."""
    if not path.is_file():
        raise WaveformError(f"{path}: no trace of the judge")
    names, values, trace, now = {}, {}, [], None

    def snapshot():
        bits = [values.get(f"count_{k}", "x") for k in range(10, -1, -1)]
        count = int("".join(bits), 2) if all(bit in "01" for bit in bits) else None
        trace.append((now, values.get("d_done", "x"), count))

    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["$var"] and len(fields) >= 5:
            names[fields[3]] = fields[4].split(".")[-1]
        elif line.startswith("#"):
            if now is not None:
                snapshot()
            now = int(line[1:]) * 1e-12
        elif line[:1] in ("0", "1", "x", "z") and line[1:] in names:
            values[names[line[1:]]] = line[0]
    if now is None or "d_done" not in names.values():
        raise WaveformError(f"{path}: no trace of done")
    snapshot()
    return trace


def judge_figures(run, folder):
    post.out("pass", echoed(run, "pass"))
    post.out("done", echoed(run, "done"))
    post.out("stop_us", echoed(run, "stop_us"), 5)
    _, done, count = judge_trace(folder / "judge.vcd")[-1]
    if done == "1":
        if count is None:
            raise WaveformError("the judge's count holds an unknown bit at done")
        post.out("count", count)


def model_period(folder, fosc_khz):
    """The model's period from block runs at this corner, and its error against the transistors."""
    blocks = folder / "model"
    blocks.mkdir(exist_ok=True)
    loop = model.test_period(block_parameters(blocks))
    post.out("model_period_clocks", loop.period_clocks)
    post.out("model_fosc_khz", loop.fosc_khz)
    post.out("fosc_err_pct", 100 * abs(loop.fosc_khz - fosc_khz) / fosc_khz, 3)


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ.get("SIGNOFF_DIR") or "/nonexistent")
        if not folder.is_dir():
            raise WaveformError("SIGNOFF_DIR is not a folder: the bench runs under signoff")
        header, netlist = signoff_files()
        compile_judge(root, folder)
        run = simulate(folder, deck_text(root, header, netlist), header_trtol(header))
        judge_figures(run, folder)
        stop = echoed(run, "stop_us") * 1e-6
        fosc_khz = post.selftest(up_to(read_table(folder / "selftest.txt"), stop))
        post.cpu_times(folder)
        # The model's agreement is judged at the corners only, so mismatch samples skip its block runs.
        if not os.environ.get("SIGNOFF_SEED"):
            model_period(folder, fosc_khz)
    except (WaveformError, BlockError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
