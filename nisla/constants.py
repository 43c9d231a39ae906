"""Test-mode design constants."""

from dataclasses import dataclass

import numpy as np

REFERENCE_OHM = 50.0


@dataclass(frozen=True)
class TestConstants:
    # Keep pytest from taking the class for a test
    __test__ = False

    law_gain: float
    ratio_db: float
    temperature_c: float = 27.0

    def __post_init__(self):
        if not (np.isfinite(self.law_gain) and self.law_gain > 0.0):
            raise ValueError(f"law_gain must be positive, got {self.law_gain}")
        if not np.isfinite(self.ratio_db):
            raise ValueError(f"ratio_db must be finite, got {self.ratio_db}")


# Shared by every die, because the test mode has no trim
# law_gain: DET_P - DET_N rises law_gain times Vt*ln(I0(A/Vt)) for a tap tone A,
# fitted at 10 mV and 27 C (detector_law bench, tt). Both detectors are the same
# cell, so it cancels in the ratio wherever the law is square.
# ratio_db: 20*log10(A_output/A_reference) less S21 at 10 GHz, the mean of the
# 0 and 1 nH needles in the testmode bench at tt with no mismatch sample. It
# holds the replica's coupling against the amplified path's and the offset of
# the law between the two amplitudes.
DESIGN = TestConstants(law_gain=10.22, ratio_db=-11.30, temperature_c=27.0)
