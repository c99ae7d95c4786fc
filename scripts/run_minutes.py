#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path


class RunError(Exception):
    pass


def runs(folder):
    # each tool run leaves NAME.log.cmd when it starts and NAME.log as it writes, so the pair's
    # modification times bound the run
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder} is not a folder")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise RunError(f"{command} has no {log.name}: the run did not finish")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunError(f"{log} is older than its command file")
        parts = command.relative_to(folder).parts[:-1]
        found.append((folder.name, parts, seconds))
    if not found:
        raise RunError(f"{folder} holds no tool run")
    return found


def group(found):
    # benches run once a corner or sample in spec/BENCH/CORNER, faults below faults/NAME
    table = defaultdict(lambda: [0, 0.0, 0.0, ""])
    for config, parts, seconds in found:
        if parts[:1] == ("spec",) and len(parts) >= 2:
            key = (config, f"bench {parts[1]}")
            where = "/".join(parts[2:])
        elif parts[:1] == ("faults",) and len(parts) >= 2:
            key = (config, f"fault {parts[1]}")
            where = "/".join(parts[2:])
        else:
            key = (config, parts[0] if parts else "(top)")
            where = "/".join(parts[1:])
        entry = table[key]
        entry[0] += 1
        entry[1] += seconds
        if seconds > entry[2]:
            entry[2] = seconds
            entry[3] = where
    return table


def markdown(table):
    lines = ["| Configuration | Part | Runs | Minutes in all | Longest run (minutes, where) |",
             "|---|---|---|---|---|"]
    total = 0.0
    for (config, part), (count, seconds, longest, where) in sorted(table.items(), key=lambda item: -item[1][1]):
        total += seconds
        lines.append(f"| {config} | {part} | {count} | {seconds / 60:.1f} | {longest / 60:.1f} {where} |")
    lines.append(f"| all | | {sum(entry[0] for entry in table.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="minutes of every tool run of finished signoff runs")
    parser.add_argument("folders", nargs="+", help="signoff out folders, such as build/signoff/hokdroop")
    options = parser.parse_args(arguments)
    try:
        found = [run for folder in options.folders for run in runs(folder)]
    except RunError as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        return 1
    print(markdown(group(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
