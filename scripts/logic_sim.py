"""rimsar logic simulation in Icarus"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A guard against a hung simulator only. Each bench ends itself after a fixed
# number of cycles and takes about a second.
TIME_OUT_S = 600


class SimulationError(Exception):
    """A bench that could not be built, run or read."""


def work_folder():
    """Run folder: SIGNOFF_DIR when signoff runs the bench, else build/logic."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log_name, time_out_s=TIME_OUT_S):
    """Run one tool in folder, keep its output in log_name and return its standard output."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=time_out_s, check=False)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{command[0]} ran past its time-out of {time_out_s} s") from error
    (Path(folder) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise SimulationError(f"{command[0]} exited with status {result.returncode}: "
                              + " / ".join(tail))
    return result.stdout


def simulate(name, sources, folder, defines=()):
    """Compile the sources with iverilog -g2012, run them with vvp and return the output."""
    image = f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", image]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    run(command, folder, f"{name}.compile.log")
    return run(["vvp", "-n", image], folder, f"{name}.log")


def read_record(text, final_pattern, case_prefix):
    """Items checked and cases listed in a bench's output.

    The last line must match final_pattern, whose two groups are the number of
    items checked and the number of failing cases, and that number must equal the
    count of lines that begin with case_prefix.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("the bench printed nothing")
    match = re.fullmatch(final_pattern, lines[-1])
    if not match:
        raise SimulationError(f"the bench's last line is not its summary: {lines[-1]!r}")
    checked, counted = int(match.group(1)), int(match.group(2))
    cases = [line[len(case_prefix):].strip() for line in lines if line.startswith(case_prefix)]
    if checked == 0:
        raise SimulationError("the bench checked nothing")
    if counted != len(cases):
        raise SimulationError(f"the bench counts {counted} failing cases but lists {len(cases)}")
    return checked, cases
