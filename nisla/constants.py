"""Test-mode design constants."""

from dataclasses import dataclass

REFERENCE_OHM = 50.0


@dataclass(frozen=True)
class TestConstants:
    # Keep pytest from taking the class for a test
    __test__ = False

    follower_gain: float
    tap_ratio: float
    coupling_db: float
    temperature_c: float = 27.0

    def __post_init__(self):
        if not 0.0 < self.follower_gain <= 1.0:
            raise ValueError(f"follower_gain must be in (0, 1], got {self.follower_gain}")
        if not self.tap_ratio > 0.0:
            raise ValueError(f"tap_ratio must be positive, got {self.tap_ratio}")


# Shared by every die, because the test mode has no trim
# follower_gain also carries the rectifier's 1 % DC-block loss and its emission
# coefficient: DET_P - DET_N rises 0.928 times Vt*ln(I0(A/Vt)) for a base tone A.
# tap_ratio is |V(tap)/V(RFOUT)| at 10 GHz with Lt of 3.5 nH and Ct of 365 fF.
# coupling_db is the coupler's 50 ohm equivalent at RFIN over the tester's tone.
DESIGN = TestConstants(follower_gain=0.928, tap_ratio=0.1523, coupling_db=-20.31, temperature_c=27.0)
