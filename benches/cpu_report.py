#!/usr/bin/env python3
"""CPU-minutes per bench of a sign-off run, from the runs' own logs (for .ci/run).

  python3 benches/cpu_report.py build/signoff/lane [more sign-off folders ...]

Every run folder that signoff leaves (one a bench, corner and sample) holds the log of its deck
(run.log) or of its command (command.log). A deck bench prints `deck_cpu_s = N` as its last line
(benches/cpu.sh: the CPU of its ngspice process); a command bench prints `bench_cpu_s = N` (the
command and everything it ran). The table sums them by bench; a run folder whose log has no such
line is counted as a run without a figure and named, so that a missing figure is seen, never read as
zero. The faults' copies are summed apart (their benches rerun in copies of the project: each
fault's folder holds the copy's sign-off log and, below it, the runs of its benches).
"""
import os
import re
import sys

FIG = re.compile(r"^\s*(deck_cpu_s|bench_cpu_s)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def runs(top):
    """(bench, path, seconds or None) for every run folder below top."""
    for dirpath, dirnames, filenames in os.walk(top):
        log = "command.log" if "command.log" in filenames else ("run.log" if "run.log" in filenames else None)
        if not log or "run" in dirnames or "spec" in dirnames:
            continue          # a fault's folder: its run.log is the sign-off of the copy, whose runs are below
        dirnames[:] = []          # a command's own decks below it are counted in its figure
        rel = os.path.relpath(dirpath, top).split(os.sep)
        if "spec" in rel and rel.index("spec") + 1 < len(rel):
            bench = rel[rel.index("spec") + 1]
        else:
            bench = rel[0]
        if any("fault" in part for part in rel):
            bench = "faults: " + bench
        text = open(os.path.join(dirpath, log), errors="replace").read()
        found = FIG.findall(text)
        yield bench, dirpath, (float(found[-1][1]) if found else None)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    table = {}
    missing = []
    for top in argv[1:]:
        if not os.path.isdir(top):
            print(f"cpu_report: no folder {top}", file=sys.stderr)
            return 1
        for bench, path, sec in runs(top):
            n, s, m = table.get(bench, (0, 0.0, 0))
            if sec is None:
                missing.append(path)
                table[bench] = (n + 1, s, m + 1)
            else:
                table[bench] = (n + 1, s + sec, m)
    total = sum(s for _, s, _ in table.values())
    print(f"{'bench':<28} {'runs':>5} {'CPU-min':>8}  runs without a CPU figure")
    for bench in sorted(table, key=lambda b: (b.startswith("faults"), -table[b][1])):
        n, s, m = table[bench]
        print(f"{bench:<28} {n:>5} {s / 60:>8.1f}  {m if m else ''}")
    print(f"{'all benches':<28} {sum(n for n, _, _ in table.values()):>5} {total / 60:>8.1f}")
    for p in missing:
        print(f"# no CPU figure in the log of {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
