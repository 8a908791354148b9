#!/usr/bin/env python3
"""Wall seconds of the tool runs in signoff's output folder, as a Markdown table per bench."""
import argparse
import os
import sys

SPEC = "spec"
FAULTS = "faults"
FAULT_ROW = "fault runs"
LAYOUT_ROW = "layout, DRC, LVS, extraction"
TOTAL_ROW = "all runs"
COMMAND_SUFFIX = ".cmd"


class TimesError(Exception):
    pass


def tool_seconds(folder, shown):
    # signoff writes a tool's command file before it waits for a free core and the log until the tool ends,
    # so in a run whose checks compete for cores the seconds include that wait.
    runs = []
    for entry in sorted(os.listdir(folder)):
        if not entry.endswith(COMMAND_SUFFIX):
            continue
        log = entry[:-len(COMMAND_SUFFIX)]
        try:
            start = os.stat(os.path.join(folder, entry)).st_mtime_ns
            end = os.stat(os.path.join(folder, log)).st_mtime_ns
        except OSError as error:
            raise TimesError(f"cannot read the time of {shown}/{os.path.basename(error.filename)}: {error.strerror}")
        if end < start:
            raise TimesError(f"{shown}/{log} was last written before its command")
        runs.append((log, (end - start) / 1e9))
    return runs


def collect(out):
    if not os.path.isdir(out):
        raise TimesError(f"{out} does not exist")

    rows = {}
    for path, folders, _ in os.walk(out):
        folders.sort()
        shown = os.path.relpath(path, out)
        parts = [] if shown == "." else shown.split(os.sep)

        tools = tool_seconds(path, shown)
        total = sum(seconds for _, seconds in tools)

        # A fault's own run.log spans the signoff run below it, so that run's logs are not counted again.
        if parts[:1] == [SPEC]:
            if len(parts) < 3:
                continue
            folders.clear()
            if not tools:
                raise TimesError(f"{shown} holds no tool command and log, so its run did not start or was cut")
            rows.setdefault(parts[1], []).append((parts[2], shown, total))
        elif parts[:1] == [FAULTS]:
            if len(parts) == 2:
                folders.clear()
            if tools:
                rows.setdefault(FAULT_ROW, []).append((shown, shown, total))
        else:
            for log, seconds in tools:
                name = os.path.normpath(os.path.join(shown, log))
                rows.setdefault(LAYOUT_ROW, []).append((name, name, seconds))

    if not rows:
        raise TimesError(f"no tool runs in {out}")
    return rows


def table(rows, out):
    lines = [f"Wall seconds of the tool runs in {out}, from the file times of each command and its log:", "",
             "| Bench | Runs | Wall seconds | Longest (wall s) | Longest run |", "|---|---|---|---|---|"]
    order = sorted(rows, key=lambda row: (-sum(seconds for _, _, seconds in rows[row]), row))
    for row in order:
        name, _, longest = max(rows[row], key=lambda run: run[2])
        total = sum(seconds for _, _, seconds in rows[row])
        lines.append(f"| {row} | {len(rows[row])} | {total:.1f} | {longest:.1f} | {name} |")

    # TOTAL
    every = [run for row in order for run in rows[row]]
    _, shown, longest = max(every, key=lambda run: run[2])
    total = sum(seconds for _, _, seconds in every)
    lines.append(f"| {TOTAL_ROW} | {len(every)} | {total:.1f} | {longest:.1f} | {shown} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the configuration that was run, signoff/NAME.toml")
    parser.add_argument("--out", help="signoff's output folder (default build/signoff/NAME)")
    options = parser.parse_args(arguments)
    name = os.path.splitext(os.path.basename(options.config))[0]
    out = options.out or os.path.join("build", "signoff", name)

    try:
        rows = collect(out)
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(table(rows, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
