import os
import re
import subprocess
import sys
from pathlib import Path

SOURCE = Path("rtl/tune.sv")
CASES = Path("tests/cases/logic")
BENCHES = [
    ("tune_bench", "failures"),
    ("tune_reset", "unknown_outputs"),
]
SHOWN_FAILURES = 10


def output_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    return result


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        return None
    return int(found[0])


def bench(folder, top, name):
    image = folder / f"{top}.vvp"
    compiled = run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image, SOURCE, CASES / f"{top}.sv"],
        folder / f"{top}.compile.log",
    )
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        print(f"{top}: compile failed")
        return None
    simulated = run(["vvp", "-n", image], folder / f"{top}.log")
    lines = simulated.stdout.splitlines()
    for line in lines:
        if re.match(r"check |final code |\d+ cases", line):
            print(f"{top}: {line}")
    failed = [line for line in lines if line.startswith("FAIL ")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"{top}: {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"{top}: {len(failed) - SHOWN_FAILURES} more failures in {folder / (top + '.log')}")
    if simulated.returncode != 0:
        print(simulated.stdout[-2000:] + simulated.stderr[-2000:], end="")
        print(f"{top}: simulation failed")
        return None
    value = figure(simulated.stdout, name)
    if value is None:
        print(f"{top}: no line {name} = N")
    return value


def main():
    folder = output_folder()
    complete = True
    figures = []
    for top, name in BENCHES:
        value = bench(folder, top, name)
        if value is None:
            complete = False
        else:
            figures.append(f"{name} = {value}")
    for line in figures:
        print(line)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
