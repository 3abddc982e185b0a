"""CPU seconds of the sign-off runs.

`python3 $ROOT/measure/cpu.py` from a deck's control block (shell) writes the CPU time of the
ngspice process that called it to cpu.txt in the run folder. `python3 -m measure.cpu FOLDER`
adds up cpu.txt over every run folder below FOLDER and fails when one has none.
"""
import os
import re
import sys
from pathlib import Path

RECORD = "cpu.txt"
LINE = re.compile(r"^cpu_s = ([0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class CpuError(Exception):
    """A run left no CPU time."""


def process_cpu(pid):
    """User plus system CPU seconds of a process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    ticks = int(fields[11]) + int(fields[12])
    return ticks / os.sysconf("SC_CLK_TCK")


def ancestor(name):
    """Nearest process above this one whose command is name."""
    pid = os.getppid()
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        if stat[stat.index("(") + 1:stat.rindex(")")] == name:
            return pid
        pid = int(stat.rsplit(")", 1)[1].split()[1])
    raise CpuError(f"no {name} process above {os.getpid()}")


def write_record(folder, seconds):
    Path(folder, RECORD).write_text(f"cpu_s = {seconds:.1f}\n")


def read_record(folder):
    path = Path(folder, RECORD)
    if not path.is_file():
        raise CpuError(f"{path} is missing")
    match = LINE.match(path.read_text().strip())
    if not match:
        raise CpuError(f"{path} holds no CPU time")
    return float(match[1])


def run_folders(top):
    """Folders of single runs: a deck's run.sp or a command bench's command.log.

    Folders of `signoff sim` (NAME.sim.BENCH) are left out, since they are not the sign-off run.
    """
    found = {path.parent for pattern in ("run.sp", "command.log")
             for path in Path(top).glob(f"*/spec/*/*/{pattern}")
             if ".sim." not in path.relative_to(top).parts[0]}
    return sorted(found)


def total(top):
    folders = run_folders(top)
    if not folders:
        raise CpuError(f"no sign-off runs below {top}")
    return sum(read_record(folder) for folder in folders), len(folders)


def main(argv):
    if not argv:
        write_record(".", process_cpu(ancestor("ngspice")))
        return 0
    try:
        seconds, runs = total(argv[0])
    except CpuError as error:
        print(f"signoff CPU total: {error}", file=sys.stderr)
        return 1
    print(f"signoff CPU total: {seconds:.0f} s ({seconds / 60:.1f} min) over {runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
