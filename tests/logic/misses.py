"""Compares the logic test's misses with tests/logic/known_misses.txt.

Usage: python3 misses.py LOG LIST. Prints the listed misses seen, any miss not on the list (exit 1),
and any listed case that no longer misses (a note: the list should lose it). Exit 1 also when the log
has no summary line (the bench did not run to its end).
"""
import re
import sys


def main(log_path, list_path):
    log = open(log_path).read()
    summary = re.search(r"(?m)^failures = (\d+)\s*\ncases = (\d+)", log)
    if not summary:
        print("misses.py: the logic test printed no summary", file=sys.stderr)
        return 1
    seen = set(re.findall(r"(?m)^case c_star =\s*(\S+)\s+offset_ns =\s*(\S+).*MISS\s*$", log))
    ran = set(re.findall(r"(?m)^case c_star =\s*(\S+)\s+offset_ns =\s*(\S+)", log))
    listed = set()
    for line in open(list_path):
        line = line.split("#", 1)[0].split()
        if line:
            listed.add((line[0], line[1]))
    new = sorted(seen - listed)
    gone = sorted((listed - seen) & ran)
    unrun = sorted(listed - ran)
    print(f"logic test: {summary.group(1)} misses of {summary.group(2)} cases; "
          f"{len(seen & listed)} listed, {len(new)} not listed")
    for c, o in sorted(seen & listed):
        print(f"  listed miss: c_star {c} offset {o} ns")
    for c, o in new:
        print(f"  MISS NOT LISTED: c_star {c} offset {o} ns")
    for c, o in gone:
        print(f"  note: listed miss c_star {c} offset {o} ns now returns the expected code")
    for c, o in unrun:
        print(f"  LISTED CASE NOT RUN: c_star {c} offset {o} ns")
    return 1 if new or unrun else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
