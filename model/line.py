from bisect import bisect_right

PATTERN_PHASES = tuple(range(2, 32, 4))


def span_at(row, x):
    """Span of one band's row at the effective code x, clamped to codes 0 to 63."""
    if x <= 0.0:
        return row[0]
    last = len(row) - 1
    if x >= last:
        return row[last]
    low = int(x)
    return row[low] + (row[low + 1] - row[low]) * (x - low)


def level(delay_ps, period_ps, duty):
    """Level at phase 0's rising edge of a clock whose rising edge lags phase 0 by delay_ps."""
    return 1 if (-delay_ps) % period_ps < duty * period_ps else 0


def phase_delay(phase, span_ps, phase_error_ps):
    """Edge of phase k after phase 0's: k/32 of the span plus the phase's static error."""
    return phase * span_ps / 32.0 + phase_error_ps[phase] - phase_error_ps[0]


def pattern(span_ps, period_ps, phase_error_ps, duty):
    """hcheck flip-flops: bit i is phase 2 + 4i sampled at phase 0's rising edge."""
    bits = 0
    for i, phase in enumerate(PATTERN_PHASES):
        bits |= level(phase_delay(phase, span_ps, phase_error_ps), period_ps, duty) << i
    return bits


class Bias:
    """Effective code of the bias, the superposed step responses of every code change."""

    def __init__(self, step, code):
        self.times = [point[0] for point in step]
        self.fractions = [point[1] for point in step]
        self.settle_ns = self.times[-1]
        self.settled = float(code)
        self.target = float(code)
        self.moving = []
        self.now_ns = 0.0

    def response(self, age_ns):
        if age_ns <= 0.0:
            return 0.0
        if age_ns >= self.settle_ns:
            return 1.0
        i = bisect_right(self.times, age_ns) - 1
        t0, t1 = self.times[i], self.times[i + 1]
        f0, f1 = self.fractions[i], self.fractions[i + 1]
        return f0 + (f1 - f0) * (age_ns - t0) / (t1 - t0)

    def _advance(self, t_ns):
        if t_ns < self.now_ns:
            raise ValueError(f"bias queried at {t_ns} ns after {self.now_ns} ns")
        self.now_ns = t_ns
        while self.moving and t_ns - self.moving[0][0] >= self.settle_ns:
            self.settled += self.moving.pop(0)[1]

    def set_code(self, t_ns, code):
        self._advance(t_ns)
        if code != self.target:
            self.moving.append((t_ns, code - self.target))
            self.target = float(code)

    def code_at(self, t_ns):
        self._advance(t_ns)
        x = self.settled
        for start, delta in self.moving:
            x += delta * self.response(t_ns - start)
        return x
