import random

from model.detector import decide
from model.line import Bias, pattern, span_at

# reference edges from a clk_div rise to the edge whose decision the logic samples
DECISION_EDGE = 7


class Plant:
    """The analog loop seen by the logic: bias, line, detector and hcheck."""

    def __init__(self, params, bias_code=0.0, band=0, seed=1):
        self.params = params
        self.bias = Bias(params["bias_step"], bias_code)
        self.band = band
        self.rng = random.Random(seed)

    def set_code(self, t_ns, code, band):
        self.bias.set_code(t_ns, code)
        self.band = band

    def span(self, t_ns):
        return span_at(self.params["span_ps"][self.band], self.bias.code_at(t_ns))

    def edge(self, t_ns, period_ps, trim, swap):
        """One reference edge at t_ns: (dec, pattern, error of tap (0, 9) against T in ps)."""
        span = self.span(t_ns)
        error = span - period_ps
        dec = decide(error, swap, trim, period_ps, self.params, self.rng)
        bits = pattern(span, period_ps, self.params["phase_error_ps"], self.params["duty"])
        return dec, bits, error
