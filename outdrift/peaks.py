"""How many benches signoff runs at once, from the largest measured peak memory of one bench run."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "signoff" / "peaks"
SHARE = 0.9                 # of memory that the runs may hold together


class PeakError(ValueError):
    pass


def read(path=TABLE):
    """(bench, MB, run) rows of the peaks table; '#' starts a comment. Every row needs a bench,
    a positive whole MB figure and the run that measured it."""
    path = Path(path)
    if not path.is_file():
        raise PeakError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split(None, 2)
        if not words:
            continue
        if len(words) < 3 or not words[1].isdigit() or int(words[1]) <= 0:
            raise PeakError(f"{path}:{number}: not 'bench MB run': {line.strip()}")
        rows.append((words[0], int(words[1]), words[2].strip()))
    if not rows:
        raise PeakError(f"{path} holds no peak")
    return rows


def jobs(largest_mb, memory_mb, cores):
    """Runs at once: as many of the largest as fit in SHARE of memory, one a core, at least one."""
    if largest_mb <= 0 or memory_mb <= 0 or cores <= 0:
        raise PeakError("memory, cores and the peak must be positive")
    return max(1, min(cores, int(memory_mb * SHARE // largest_mb)))


def memory_mb(meminfo="/proc/meminfo"):
    for line in Path(meminfo).read_text().splitlines():
        if line.startswith("MemTotal:"):
            return int(line.split()[1]) // 1024
    raise PeakError(f"no MemTotal in {meminfo}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        rows = read(args.table)
        bench, largest, run = max(rows, key=lambda row: row[1])
        total = memory_mb()
        count = jobs(largest, total, os.cpu_count() or 1)
    except (PeakError, OSError) as error:
        print(f"peaks: {error}", file=sys.stderr)
        return 1
    print(count)
    print(f"signoff runs {count} benches at once ({os.cpu_count()} cores, {total} MB, largest "
          f"peak {largest} MB of {bench}: {run})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
