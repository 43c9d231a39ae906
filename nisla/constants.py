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
DESIGN = TestConstants(follower_gain=0.9, tap_ratio=0.2, coupling_db=-20.0, temperature_c=27.0)
