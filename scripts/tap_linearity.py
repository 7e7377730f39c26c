from tdc_records import STAGES, RecordError


def column_lsbs(taps):
    """Each column's t1 - t2 from the rising crossings of stages 0 to 63."""
    return [(taps[k][0] - taps[k - 1][0]) - (taps[k][1] - taps[k - 1][1]) for k in range(1, STAGES + 1)]


def tap_figures(taps):
    """Stage delays, LSB and the tap-crossing INL and DNL against the endpoint line."""
    columns = column_lsbs(taps)
    lsb = sum(columns) / STAGES
    if lsb == 0:
        raise RecordError("the two lines have equal delays, so the LSB is zero")

    # the stop edge catches the start edge at column k once the interval equals the skew gained so far
    gained = 0.0
    inl = 0.0
    for k, column in enumerate(columns, 1):
        gained += column
        inl = max(inl, abs((gained - k * lsb) / lsb))
    dnl = max(abs(column / lsb - 1) for column in columns)

    return {
        "t1_ps": (taps[STAGES][0] - taps[0][0]) / STAGES,
        "t2_ps": (taps[STAGES][1] - taps[0][1]) / STAGES,
        "lsb_ps": lsb,
        "inl_taps_lsb": inl,
        "dnl_taps_lsb": dnl,
        "column_lsb_min_ps": min(columns),
        "column_lsb_max_ps": max(columns),
    }
