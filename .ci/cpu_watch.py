#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys
import time
from collections import defaultdict

TICK = os.sysconf("SC_CLK_TCK")


def process_table():
    """pid -> (parent, start tick, CPU seconds, working folder, command) of every readable process."""
    table = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
            with open(f"/proc/{entry}/cmdline", "rb") as handle:
                command = handle.read().replace(b"\0", b" ").decode(errors="replace").strip()
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        parent, start = int(fields[1]), int(fields[19])
        seconds = (int(fields[11]) + int(fields[12])) / TICK
        table[int(entry)] = (parent, start, seconds, folder, command)
    return table


def descendants(table, root):
    children = defaultdict(list)
    for pid, row in table.items():
        children[row[0]].append(pid)
    found, todo = set(), [root]
    while todo:
        for child in children[todo.pop()]:
            if child not in found:
                found.add(child)
                todo.append(child)
    return found


def watch(root, record, interval):
    seen = {}
    while os.path.exists(f"/proc/{root}"):
        table = process_table()
        for pid in descendants(table, root):
            if pid == os.getpid():
                continue
            _, start, seconds, folder, command = table[pid]
            key = f"{pid}:{start}"
            # a process that has exited but not been reaped has an empty command
            # line and no folder, so the first sighting's stay
            if key in seen and not command:
                folder, command = seen[key][1], seen[key][2]
            seen[key] = [seconds, folder, command]
        with open(record + ".part", "w") as handle:
            json.dump(seen, handle)
        os.replace(record + ".part", record)
        time.sleep(interval)


def group(folder, command):
    """Bench, fault or step that a process belongs to, from its working folder."""
    match = re.search(r"build/signoff/([^/]+)/(.*)", folder)
    if match:
        config, rest = match.groups()
        parts = rest.split("/")
        if parts[0] == "spec" and len(parts) > 1:
            return f"{config} {parts[1]}"
        if parts[0] == "faults" and len(parts) > 1:
            return f"{config} fault {parts[1]}"
        return f"{config} {parts[0]}"
    name = os.path.basename(command.split(" ", 1)[0]) if command else "?"
    if name in ("xschem", "magic"):
        return "build"
    if "pytest" in command:
        return "pytest"
    return "other"


def table(record):
    with open(record) as handle:
        seen = json.load(handle)
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for seconds, folder, command in seen.values():
        key = group(folder, command)
        minutes[key] += seconds / 60
        if os.path.basename(command.split(" ", 1)[0]) == "ngspice":
            runs[key] += 1
    print(f"{'group':<40} {'ngspice runs':>12} {'CPU-minutes':>12}")
    for key in sorted(minutes, key=minutes.get, reverse=True):
        print(f"{key:<40} {runs[key]:>12} {minutes[key]:>12.1f}")
    print(f"{'sampled in all':<40} {sum(runs.values()):>12} {sum(minutes.values()):>12.1f}")


def main():
    parser = argparse.ArgumentParser(description="CPU time of every process under one root, summed by bench")
    parser.add_argument("action", choices=["watch", "table"])
    parser.add_argument("record", help="JSON file of the samples")
    parser.add_argument("--root", type=int, help="process whose descendants are watched")
    parser.add_argument("--interval", type=float, default=1.0, help="seconds between samples")
    args = parser.parse_args()
    if args.action == "watch":
        if args.root is None:
            sys.exit("cpu_watch: watch needs --root")
        watch(args.root, args.record, args.interval)
    else:
        table(args.record)


if __name__ == "__main__":
    main()
