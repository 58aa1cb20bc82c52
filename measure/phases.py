"""Gaps between the clock phases, each switch judged by the later of its two gate edges."""

from measure.log import MeasureError, main, need


def compute(values):
    clock_fall = need(values, "clock_fall")
    clock_rise = need(values, "clock_rise")
    if clock_rise <= clock_fall:
        raise MeasureError("the clock rises before it falls, so the run holds no transfer phase")

    # S1 is open once both of its gates have moved, and S2 starts to open at its first gate edge
    s1_open = max(need(values, "phi1e_fall"), need(values, "phi1e_b_rise"))
    s2_opening = min(need(values, "phi1_fall"), need(values, "phi1_b_rise"))
    s2_open = max(need(values, "phi1_fall"), need(values, "phi1_b_rise"))
    phi2_rise = need(values, "phi2_rise")
    phi2_fall = need(values, "phi2_fall")
    closing = min(need(values, name) for name in ("phi1e_rise", "phi1e_b_fall", "phi1_rise", "phi1_b_fall"))

    edges = {"phi1e": s1_open, "phi1": s2_open, "phi2": phi2_rise}
    for name, time in edges.items():
        if not clock_fall < time < clock_rise:
            raise MeasureError(f"the {name} edge of the transfer phase is not inside it")
    if phi2_fall <= clock_rise or closing <= clock_rise:
        raise MeasureError("PHI2 or a reset switch moves before the clock rises")

    return {
        "gap_early_ns": (s2_opening - s1_open) * 1e9,
        "gap_transfer_ns": (phi2_rise - s2_open) * 1e9,
        "gap_reset_ns": (closing - phi2_fall) * 1e9,
        "clock_to_phi1_ns": (s2_open - clock_fall) * 1e9,
        "clock_to_phi2_ns": (phi2_rise - clock_fall) * 1e9,
    }


if __name__ == "__main__":
    main(compute)
