"""Controller bench and reset test in Icarus"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/test_ctrl.sv"
BENCHES = {
    "failures": ROOT / "benches/ctrl/test_ctrl_tb.sv",
    "unknown_outputs": ROOT / "benches/ctrl/test_ctrl_reset_tb.sv",
}
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def figure(text, name):
    """The one count that a bench printed as 'name = N'."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{name}\b", line):
            continue
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} where one was expected")
    return values[0]


def call(command, log, timeout):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {timeout} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}")
    return result.stdout


def simulate(sources, folder, timeout=TIMEOUT_S):
    """Compile the sources with iverilog and run them with vvp, giving vvp's output."""
    stem = Path(sources[0]).stem
    image = folder / f"{stem}.vvp"

    # Fail on any compiler warning
    # A variable with an initialiser inside a loop compiles with a warning and
    # is set only once, which would quietly freeze a random stream.
    compiled = call(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                    folder / f"{stem}.compile.log", timeout)
    if compiled.strip():
        raise BenchError(f"iverilog warned on {stem}:\n{compiled}")

    return call(["vvp", "-n", str(image)], folder / f"{stem}.log", timeout)


def measure(name, sources, folder):
    """Run one bench, echo its progress and give its count."""
    print(f"ctrl: compiling and running {Path(sources[0]).name}", flush=True)
    text = simulate(sources, folder)
    for line in text.splitlines():
        if not re.match(rf"\s*{name}\b", line):
            print(f"  {line}")
    return figure(text, name)


def main():
    with tempfile.TemporaryDirectory(prefix="ctrl_bench_") as spare:
        folder = Path(os.environ.get("SIGNOFF_DIR") or spare)
        try:
            counts = {name: measure(name, [bench, RTL], folder) for name, bench in BENCHES.items()}
        except BenchError as error:
            sys.exit(f"ctrl: {error}")

    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    main()
