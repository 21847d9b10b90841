#!/usr/bin/env python3
"""Print the run time of each sign-off bench at each corner, and of each ngspice run inside a
command bench (trim), from the run folders that `signoff run` leaves in build/signoff/NAME/spec,
for each configuration NAME given.

signoff's report.json gives one time per check, not per bench, so the time of a run is read from its
files: from the deck written just before ngspice starts (run.sp, or deck.sp in a trim run folder;
command.log.cmd for a command bench) to the last write of its log or raw file. Each time is wall
clock on a machine shared with the other runs of the same check, so it is an upper bound of the
run's own time. A report that is missing, or a run folder whose files are not all there, fails: no
time is ever made up.
"""
import json
import os
import sys


def fail(msg):
    print(f"bench_times: {msg}", file=sys.stderr)
    sys.exit(1)


def mtime(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    return os.stat(path).st_mtime


def span(folder, start_name, end_names):
    start = mtime(os.path.join(folder, start_name))
    ends = [os.path.join(folder, n) for n in end_names]
    ends = [e for e in ends if os.path.isfile(e)]
    if not ends:
        fail(f"{folder}: none of {', '.join(end_names)} was written")
    return max(mtime(e) for e in ends) - start


def main():
    if len(sys.argv) < 3:
        fail("usage: bench_times.py build/signoff CONFIG...")
    top = sys.argv[1]
    if not os.path.isdir(top):
        fail(f"{top} is missing: sign-off has not run")
    # only the configurations' own runs: signoff extract leaves folders of its own there
    configs = sorted(sys.argv[2:])
    for name in configs:
        report = os.path.join(top, name, "report.json")
        try:
            with open(report) as f:
                verdict = json.load(f)["verdict"]
        except (OSError, ValueError, KeyError) as e:
            fail(f"{report} can't be read: {e}")
        spec = os.path.join(top, name, "spec")
        if not os.path.isdir(spec):
            fail(f"{spec} is missing: the spec check left no run folders")
        print(f"{name} (verdict {verdict}): seconds per bench and corner, wall clock")
        benches = sorted(b for b in os.listdir(spec) if os.path.isdir(os.path.join(spec, b)))
        if not benches:
            fail(f"no bench ran under {spec}")
        for bench in benches:
            for corner in sorted(os.listdir(os.path.join(spec, bench))):
                folder = os.path.join(spec, bench, corner)
                if not os.path.isdir(folder):
                    continue
                if os.path.isfile(os.path.join(folder, "run.sp")):
                    t = span(folder, "run.sp", ["run.log"] +
                             [n for n in os.listdir(folder) if n.endswith(".raw")])
                    print(f"  {bench:8s} {corner:16s} {t:7.1f} s")
                elif os.path.isfile(os.path.join(folder, "command.log.cmd")):
                    t = span(folder, "command.log.cmd", ["command.log"])
                    runs = sorted(r for r in os.listdir(folder)
                                  if os.path.isdir(os.path.join(folder, r)) and r.startswith("run"))
                    if not runs:
                        # a command that simulates nothing (the layout rule measure)
                        print(f"  {bench:8s} {corner:16s} {t:7.1f} s  (no ngspice run)")
                        continue
                    per = []
                    for r in runs:
                        rf = os.path.join(folder, r)
                        per.append(span(rf, "deck.sp", ["run.log"] +
                                        [n for n in os.listdir(rf) if n.endswith(".raw")]))
                    print(f"  {bench:8s} {corner:16s} {t:7.1f} s  ({len(runs)} runs, "
                          f"longest {max(per):.1f} s, mean {sum(per) / len(per):.1f} s)")
                else:
                    fail(f"{folder}: neither a deck (run.sp) nor a command (command.log.cmd)")


if __name__ == "__main__":
    main()
