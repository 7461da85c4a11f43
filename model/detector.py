def fold(x_ps, period_ps, duty):
    """Fold a timing error onto one period of the sampled clock, [-duty*T, (1 - duty)*T).

    The latch samples a clock, not an edge, so an error of a whole period reads as none.
    This is what lets a line sit at 2T, and the harmonic check must catch it."""
    low = duty * period_ps
    return (x_ps + low) % period_ps - low


def threshold(params, trim):
    return params["pd_offset_ps"] + params["pd_trim_step_ps"] * (trim - 32)


def decide(error_ps, swap, trim, period_ps, params, rng):
    """dec of one reference edge: 1 when the line reads short, random inside the window."""
    x = -error_ps if swap else error_ps
    u = fold(x - threshold(params, trim), period_ps, params["duty"])
    half = params["pd_window_ps"] / 2.0
    far = min(u + params["duty"] * period_ps, (1.0 - params["duty"]) * period_ps - u)
    if abs(u) < half or far < half:
        return 1 if rng.random() < 0.5 else 0
    return 1 if u < 0 else 0
