#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sample_stats.py  mean, sigma and extremes of a sampled row
# ---------------------------------------------------------------------------

import argparse
import csv
import statistics
from collections import defaultdict

parser = argparse.ArgumentParser()
parser.add_argument("values", help="spec/values.csv of a signoff sim run")
parser.add_argument("row")
args = parser.parse_args()

# one figure a sample
# values.csv drops a value that repeats within a sample, so each sample's
# values are averaged rather than pooled.
samples = defaultdict(list)
with open(args.values, newline="") as stream:
    for line in csv.DictReader(stream):
        if line["row"] == args.row:
            samples[line["where"]].append(float(line["value"]))
figures = [statistics.mean(values) for values in samples.values()]
if len(figures) < 2:
    raise SystemExit(f"{args.row}: fewer than two samples in {args.values}")

print(f"{args.row}: {len(figures)} samples, mean {statistics.mean(figures):.4f}, "
      f"sigma {statistics.stdev(figures):.4f}, least {min(figures):.4f}, "
      f"greatest {max(figures):.4f}")
