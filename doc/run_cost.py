import argparse
import sys
from collections import defaultdict
from pathlib import Path


def span(start, end):
    if not (start.is_file() and end.is_file()):
        return None
    return max(0.0, end.stat().st_mtime - start.stat().st_mtime)


# RUN TIMES
# A deck run costs the time from its deck to the end of its log, plus its post script.
# A command run costs the ngspice decks it wrote (a deck and a log of the same name),
# or with no deck inside, its command line to the end of its log. Every ngspice run
# here has one thread, so these are thread times.

def folder_seconds(folder):
    """Thread seconds of one run folder, or None when it holds no finished run."""
    if (folder / "run.sp").is_file():
        seconds = span(folder / "run.sp", folder / "run.log")
        if seconds is None:
            return None
        return seconds + (span(folder / "post.log.cmd", folder / "post.log") or 0.0)
    if (folder / "command.log.cmd").is_file():
        decks = [deck for deck in folder.rglob("*.sp") if deck.with_suffix(".log").is_file()]
        if decks:
            return sum(span(deck, deck.with_suffix(".log")) for deck in decks)
        return span(folder / "command.log.cmd", folder / "command.log")
    return None


def bench_of(folder, root):
    """The bench, or fault, a run folder belongs to: the part after spec/ or faults/."""
    parts = folder.relative_to(root).parts
    for index, part in enumerate(parts[:-1]):
        if part in ("spec", "faults", "fault"):
            return "/".join(parts[index + 1:index + 2])
    return parts[0]


def folder_span(folder):
    """Wall-clock start and end of one run folder: its deck or command line to its last log."""
    start = folder / ("run.sp" if (folder / "run.sp").is_file() else "command.log.cmd")
    ends = [path.stat().st_mtime for path in folder.rglob("*.log") if path.is_file()]
    return start.stat().st_mtime, max(ends)


def costs(root):
    totals = defaultdict(float)
    runs = defaultdict(int)
    longest = defaultdict(float)
    spans = {}
    for marker in list(root.rglob("run.sp")) + list(root.rglob("command.log.cmd")):
        folder = marker.parent
        if marker.name == "command.log.cmd" and (folder / "run.sp").is_file():
            continue
        seconds = folder_seconds(folder)
        if seconds is None:
            continue
        bench = bench_of(folder, root)
        totals[bench] += seconds
        runs[bench] += 1
        longest[bench] = max(longest[bench], seconds)
        start, end = folder_span(folder)
        first, last = spans.get(bench, (start, end))
        spans[bench] = (min(first, start), max(last, end))
    return totals, runs, longest, spans


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/run_cost.py", description="Thread-minutes by bench of a sign-off run, and the wall-clock span of each bench from the first run's start, from the times of its run folders.")
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off run folders, e.g. build/signoff/khuta")
    arguments = parser.parse_args(argv)
    found = False
    for root in arguments.folders:
        if not root.is_dir():
            print(f"run_cost: no folder {root}", file=sys.stderr)
            return 1
        totals, runs, longest, spans = costs(root)
        if not totals:
            continue
        origin = min(start for start, _ in spans.values())
        for bench in sorted(totals, key=totals.get, reverse=True):
            found = True
            first, last = spans[bench]
            print(f"{root} {bench}: {totals[bench] / 60:.1f} thread-minutes in {runs[bench]} runs, "
                  f"longest {longest[bench] / 60:.1f}, wall from minute {(first - origin) / 60:.1f} "
                  f"to {(last - origin) / 60:.1f}")
        print(f"{root} total: {sum(totals.values()) / 60:.1f} thread-minutes")
    if not found:
        print("run_cost: no finished run found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
