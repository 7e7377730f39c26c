from tdc_records import STAGES, RecordError


def column_lsbs(taps):
    """Each column's t1 - t2 from the rising crossings of stages 0 to 63."""
    return [(taps[k][0] - taps[k - 1][0]) - (taps[k][1] - taps[k - 1][1]) for k in range(1, STAGES + 1)]


def tap_figures(taps):
    """Stage delays, LSB, and the INL and DNL of the tap crossings against their endpoint line."""
    columns = column_lsbs(taps)
    lsb = sum(columns) / STAGES

    # Code k begins where the interval equals the skew gained up to arbiter k. The endpoint line runs
    # through the first and last of those 63 transitions; column 1 holds only their common offset.
    gained = []
    total = 0.0
    for column in columns:
        total += column
        gained.append(total)
    step = (gained[-1] - gained[0]) / (STAGES - 1)
    if step == 0:
        raise RecordError("the two lines have equal delays, so the LSB is zero")
    inl = max(abs((skew - gained[0] - index * step) / step) for index, skew in enumerate(gained))
    dnl = max(abs(column / step - 1) for column in columns[1:])

    return {
        "t1_ps": (taps[STAGES][0] - taps[0][0]) / STAGES,
        "t2_ps": (taps[STAGES][1] - taps[0][1]) / STAGES,
        "lsb_ps": lsb,
        "inl_taps_lsb": inl,
        "dnl_taps_lsb": dnl,
        "column_lsb_min_ps": min(columns),
        "column_lsb_max_ps": max(columns),
    }
