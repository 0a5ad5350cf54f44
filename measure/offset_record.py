import math
import re
from pathlib import Path
from statistics import NormalDist

import numpy as np

import datafile

BEGIN = ".. offset record begin"
END = ".. offset record end"


def chi2_quantile(probability, freedom):
    """Wilson-Hilferty approximation, within 0.1% of the exact quantile above 30 degrees of freedom."""
    z = NormalDist().inv_cdf(probability)
    scale = 2 / (9 * freedom)
    return freedom * (1 - scale + z * math.sqrt(scale)) ** 3


def read_offsets(folder, corner, samples):
    offsets = []
    for sample in range(1, samples + 1):
        log = Path(folder) / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise datafile.MeasureError(f"{log} not found")
        values = re.findall(r"^offset_mv\s*=\s*(\S+)", log.read_text(), re.M)
        if not values:
            raise datafile.MeasureError(f"{log} prints no offset_mv")
        try:
            value = float(values[-1])
        except ValueError:
            raise datafile.MeasureError(f"{log}: offset_mv is not a number: {values[-1]}")
        if not math.isfinite(value):
            raise datafile.MeasureError(f"{log}: offset_mv is not finite")
        offsets.append(value)
    extra = Path(folder) / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise datafile.MeasureError(f"{extra} exists, so the run has more than {samples} samples")
    return np.array(offsets)


def statistics(offsets, confidence=0.95):
    count = len(offsets)
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    upper = sigma * math.sqrt((count - 1) / chi2_quantile(1 - confidence, count - 1))
    return {
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_3sigma_mv": 3 * sigma,
        "offset_3sigma_upper_mv": 3 * upper,
        "offset_low_mv": float(np.min(offsets)),
        "offset_high_mv": float(np.max(offsets)),
    }


def record(figures, count, command):
    rows = [
        ("samples", f"{count} (seeds 1 to {count})"),
        ("mean", f"{figures['offset_mean_mv']:.2f} mV"),
        ("sigma", f"{figures['offset_sigma_mv']:.2f} mV"),
        ("3 sigma", f"{figures['offset_3sigma_mv']:.2f} mV"),
        ("3 sigma, 95% upper bound", f"{figures['offset_3sigma_upper_mv']:.2f} mV"),
        ("lowest and highest sample",
         f"{figures['offset_low_mv']:.2f} and {figures['offset_high_mv']:.2f} mV"),
    ]
    lines = [BEGIN, "", "Run by ``make offset-record`` as", f"``{command}``, on the schematic at tt.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value"]
    for name, value in rows:
        lines += [f"   * - {name}", f"     - {value}"]
    return "\n".join(lines + ["", END])


def main():
    parser = datafile.ArgumentParser("Offset statistics of a mismatch run of the offset bench")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--doc", help="design notes whose offset record is rewritten")
    parser.add_argument("--command", default="", help="command named in the record")
    args = parser.parse_args()
    if args.samples < 30:
        raise datafile.MeasureError(f"{args.samples} samples are too few for a chi-square bound")
    if args.doc and not args.command:
        raise datafile.MeasureError("--doc needs --command, the run that the record names")

    if not args.dir:
        raise datafile.MeasureError("--dir must name the folder of the sample runs")
    offsets = read_offsets(args.dir, args.corner, args.samples)
    figures = statistics(offsets)
    datafile.report(figures)
    if args.doc:
        datafile.rewrite_block(args.doc, BEGIN, END, record(figures, len(offsets), args.command))


if __name__ == "__main__":
    datafile.run(main)
