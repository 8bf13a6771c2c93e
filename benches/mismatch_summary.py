"""Mean, sigma and worst of a row's figure over mismatch samples, from the values.csv that
`signoff sim ... --samples N` leaves.

python3 benches/mismatch_summary.py FOLDER/values.csv ROW

Groups the samples by their condition (the 'where' column less its sample number) and prints
one line for each. A line it cannot read, or a row with no samples, makes it exit non-zero.
"""
import csv
import re
import statistics
import sys


def summary(path, row):
    groups = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            match = re.fullmatch(r"(.*) sample (\d+)", record["where"])
            if not match:
                continue
            groups.setdefault(match.group(1), []).append(float(record["value"]))
    if not groups:
        raise ValueError(f"{path}: no mismatch samples of {row}")
    return {where: (len(values), statistics.fmean(values), statistics.stdev(values) if len(values) > 1 else 0.0,
                    max(values, key=abs)) for where, values in groups.items()}


def main(path, row):
    for where, (count, mean, sigma, worst) in sorted(summary(path, row).items()):
        print(f"{row} {where}: {count} samples, mean {mean:.4f}, sigma {sigma:.4f}, worst {worst:.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"mismatch_summary: {error}")
        sys.exit(1)
