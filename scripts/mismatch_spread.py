import statistics
import sys

from tap_linearity import column_lsbs, tap_figures
from tdc_records import STAGES, RecordError, measured_label, read_records, report


def measured_sample(path):
    """The one conversion of an array run: its tap crossings, their figures and its code."""
    name, entry = measured_label(read_records(path), path)

    taps = entry.complete_taps(name)
    return {"path": path, "taps": taps, "columns": column_lsbs(taps), "figures": tap_figures(taps),
            "code": entry.conversion.code}


def worst_deviation(values):
    """The deviation from the mean with the largest magnitude, with its sign."""
    mean = statistics.fmean(values)
    return max((value - mean for value in values), key=abs)


def spread(paths):
    if len(paths) < 2:
        raise RecordError(f"{len(paths)} run log given, a spread needs at least 2 samples")
    samples = [measured_sample(path) for path in paths]

    # the same taps twice means a sample was given twice or mismatch was off
    seen = {}
    for sample in samples:
        key = tuple(sorted(sample["taps"].items()))
        if key in seen:
            raise RecordError(f"{sample['path']} has the same taps as {seen[key]}, so it is not another sample")
        seen[key] = sample["path"]

    lines = [f"samples = {len(samples)}"]

    # LINE AVERAGES
    for figure in ("t1_ps", "t2_ps", "lsb_ps"):
        values = [sample["figures"][figure] for sample in samples]
        stem = figure.removesuffix("_ps")
        lines += [f"{stem}_mean_ps = {statistics.fmean(values):.4g}",
                  f"{stem}_sigma_ps = {statistics.stdev(values):.4g}",
                  f"{stem}_worst_deviation_ps = {worst_deviation(values):.4g}"]

    # COLUMN LSBS
    # Across the samples, each column's own spread, then the same with the sample's line LSB taken
    # out, which leaves what the INL and DNL see. Within a sample, the spread of its 63 columns
    # about that sample's own LSB, pooled over the samples; it holds the systematic profile too.
    by_column = list(zip(*(sample["columns"] for sample in samples)))
    sigmas = [statistics.stdev(values) for values in by_column]
    worst_column = max(range(STAGES), key=lambda index: sigmas[index])
    lines += [f"column_lsb_sigma_max_ps = {sigmas[worst_column]:.4g}",
              f"column_lsb_sigma_max_column = {worst_column + 1}",
              f"column_lsb_sigma_rms_ps = {statistics.fmean(sigma ** 2 for sigma in sigmas) ** 0.5:.4g}"]

    about_line = list(zip(*([column - sample["figures"]["lsb_ps"] for column in sample["columns"]] for sample in samples)))
    relative = [statistics.stdev(values) for values in about_line]
    worst_relative = max(range(STAGES), key=lambda index: relative[index])
    within = [statistics.variance(sample["columns"]) for sample in samples]
    lines += [f"column_lsb_sigma_about_line_max_ps = {relative[worst_relative]:.4g}",
              f"column_lsb_sigma_about_line_max_column = {worst_relative + 1}",
              f"column_lsb_sigma_about_line_rms_ps = {statistics.fmean(sigma ** 2 for sigma in relative) ** 0.5:.4g}",
              f"column_lsb_sigma_within_ps = {statistics.fmean(within) ** 0.5:.4g}"]

    # TRANSISTOR ESTIMATE OF INL AND DNL
    for figure in ("inl_taps_lsb", "dnl_taps_lsb"):
        values = [sample["figures"][figure] for sample in samples]
        worst = max(range(len(samples)), key=lambda index: values[index])
        lines += [f"{figure}_worst = {values[worst]:.4g}", f"{figure}_worst_sample = {worst + 1}"]
    codes = [sample["code"] for sample in samples]
    lines += [f"code_min = {min(codes)}", f"code_max = {max(codes)}"]

    lines.append("note: inl_taps_lsb and dnl_taps_lsb come from the tap crossings and leave out the arbiters' offsets")
    lines.append("column lsb_mean_ps lsb_sigma_ps sigma_about_line_ps")
    lines += [f"{index + 1} {statistics.fmean(values):.4g} {sigmas[index]:.4g} {relative[index]:.4g}"
              for index, values in enumerate(by_column)]
    lines.append("sample path t1_ps t2_ps lsb_ps inl_taps_lsb dnl_taps_lsb code")
    for index, sample in enumerate(samples, 1):
        found = sample["figures"]
        lines.append(f"{index} {sample['path']} {found['t1_ps']:.4g} {found['t2_ps']:.4g} {found['lsb_ps']:.4g} "
                     f"{found['inl_taps_lsb']:.4g} {found['dnl_taps_lsb']:.4g} {sample['code']}")
    return lines


def main(argv):
    if len(argv) < 2:
        print(f"usage: {argv[0]} LOG LOG ...", file=sys.stderr)
        return 2
    return report(lambda: spread(argv[1:]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
