# ------------------------------------------------------------------------------
# detector.py    Bang-bang detector: sampled DIV level at the REF edge
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# offset_s is DIV after REF at the change of EARLY, so DIV is seen at the REF
# edge moved by the offset. Inside the gray zone around a DIV edge the
# decision goes either way, with a probability that runs linearly across it.
# noise_s is the rms input-referred noise of the decision, in time.
# offsets_s, when given, moves the sampling time of each decision in turn:
# a seeded sequence of slow noise, or a phase modulation of REF as the
# detector sees it. polarity -1 stands for a detector whose EARLY answers
# the other way round, as its bench can measure.

@dataclass
class DetectorParams:
    offset_s:  float = 0.0
    gray_s:    float = 0.0
    noise_s:   float = 0.0
    seed:      int = 1
    offsets_s: np.ndarray = field(default=None)
    polarity:  int = 1

    def __post_init__(self):
        if self.polarity not in (1, -1):
            raise ValueError("the polarity is +1 or -1")
        if self.gray_s < 0 or self.noise_s < 0:
            raise ValueError("gray zone and noise cannot be negative")
        if self.offsets_s is not None:
            self.offsets_s = np.asarray(self.offsets_s, dtype=float)
            if self.offsets_s.ndim != 1 or not np.all(np.isfinite(self.offsets_s)):
                raise ValueError("offsets_s must be one finite offset a decision")


class Detector:
    def __init__(self, params):
        self.params = params
        self.random = np.random.default_rng(params.seed)
        self.count = 0

    def sampling_time(self, reference_time):
        time = reference_time + self.params.offset_s
        if self.params.noise_s > 0:
            time += self.params.noise_s * self.random.standard_normal()
        if self.params.offsets_s is not None:
            if self.count >= self.params.offsets_s.size:
                raise ValueError(f"decision {self.count} outlasts the {self.params.offsets_s.size} offsets given")
            time += self.params.offsets_s[self.count]
        self.count += 1
        return time

    # margin: sampling time less the nearest DIV edge, rise positive when DIV
    # rose before the sample. high: the DIV level outside the gray zone.
    def decide(self, margin, high, rising):
        gray = self.params.gray_s
        if gray > 0 and abs(margin) < gray / 2:
            after = 0.5 + margin / gray
            chance_high = after if rising else 1.0 - after
            decision = int(self.random.random() < chance_high)
        else:
            decision = int(high)
        return decision if self.params.polarity > 0 else 1 - decision
