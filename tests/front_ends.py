"""Front ends with known answers for the eye tests."""
import numpy as np


class LinearFrontEnd:
    """A known front end: gain g and a first-order lag of time constant tau."""

    def __init__(self, gain=0.25, tau=20e-12):
        self.gain, self.tau = gain, tau

    def output(self, source, step):
        decay = np.exp(-step / self.tau)
        out = np.empty_like(source)
        state = source[0]
        for index, value in enumerate(source):
            state = decay * state + (1 - decay) * value
            out[index] = state
        return self.gain * out
