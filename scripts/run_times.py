"""Minutes that each simulation of a sign-off run took, by bench and corner, from the times of its files."""
import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(spec_folder):
    """{(bench, corner): minutes}, summed over the ngspice runs of each bench run (a command's segments too).
    A run starts when signoff writes its command line and ends when its log was last written; a command that runs
    no ngspice counts from its command line to the end of its own log."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise ValueError(f"{spec_folder}: no such folder")
    minutes = defaultdict(float)
    for run in spec_folder.glob("*/*/"):
        commands = list(run.glob("*.log.cmd"))
        if not commands:
            continue
        # a command that runs no ngspice (the encoder's bench and flow) ends with its own log
        logs = list(run.rglob("run.log")) or list(run.glob("command.log"))
        if not logs:
            raise ValueError(f"{run}: no run log")
        start = min(command.stat().st_mtime for command in commands)
        corner = run.name.split("_sample_")[0]
        for log in logs:
            minutes[run.parent.name, corner] += max(0.0, log.stat().st_mtime - start) / 60
    if not minutes:
        raise ValueError(f"{spec_folder}: no runs")
    return dict(minutes)


def main(arguments=None):
    folder = Path((arguments or sys.argv[1:] or ["build/signoff/lodex/spec"])[0])
    table = run_minutes(folder)
    for bench in sorted({bench for bench, _ in table}):
        corners = sorted(corner for name, corner in table if name == bench)
        print(f"{bench}: " + ", ".join(f"{corner} {table[bench, corner]:.1f}" for corner in corners))


if __name__ == "__main__":
    main()
