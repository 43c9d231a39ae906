# Replica reference: accuracy against amplitude

The reference detector reads a replica of the input test path, and the first replica was three coupler-and-switch units into one RFIN termination, through a tap of 23 unit cells like the output's. Its reading spread by plus or minus 0.19 dB about its mean over 18 conditions, and the reference tap saw only 6.4 mV at a -10 dBm tone. That is a difference of about 4 mV, under the 5 mV of the testmode_delta row, before any mismatch.

The replicas that put both taps at the same amplitude spread further, because a replica node that rises toward the coupler's reactance follows the MIM and rppd corners less than linearly. A divider of unit cells ahead of the output's Lt, which lowers the output tap instead, spread the reading as much, because its ratio depends on the near-resonant tap behind it.

| Reference path, 12-cell taps unless stated | Output over reference | Spread, 18 conditions | Spread at 27 C |
|---|---|---|---|
| three units into one termination, 23-cell taps | +2.5 dB | ±0.19 dB | ±0.13 dB |
| four units into one termination | +0.5 dB | ±0.33 dB | ±0.26 dB |
| one unit into three terminations, 23-cell taps | +3.3 dB | ±0.36 dB | ±0.26 dB |
| two units into two terminations, 23-cell taps | +0.3 to +1.0 dB | ±0.39 dB | ±0.30 dB |
| one unit into two terminations, divider of 16 series and 16 shunt cells ahead of Lt, 10-cell taps | +0.2 to +1.5 dB | ±0.24 dB | ±0.18 dB |
| two units into one termination | +5.6 dB | ±0.11 dB | ±0.06 dB |
| one unit into two terminations | +5.9 dB | ±0.10 dB | ±0.05 dB |

The replica is now one coupler unit and its switch into two RFIN terminations in series, and both taps shunt 12 unit cells in place of 23, so each tap passes 6.5 dB more of its node's tone. Two terminations load the TEST pad less than two coupler units (0.926 against 0.883 of the open pad's tone), which keeps more of the tone for both detectors. The reference tap now sees 9.2 mV at -10 dBm and the output tap 18 mV, 5.9 dB apart. The aim of equal amplitudes was dropped, because the law is flat between them: law_gain moves by less than 1 % from a 10 to a 20 mV tap tone at tt, ss and ff (detector_law bench, 27 C), which is under 0.03 dB in the ratio. Cutting the taps from 23 to 12 cells moved S21 by 0.02 dB or less.

Every figure above is from the ratio bench while designing, `signoff sim signoff/nisla_front.toml ratio --corner tt,slow,fast --samples 0 --at temp=-40,27,85 --at vdd=1.9,2.1` with each candidate in place, lna_core extracted, test_inject and power_detector schematic, no mismatch. Each spread is plus or minus half the range of the ratio less S21 at 10 GHz. The spreads hold for the kit's corners, where MIM and rppd move together. With one of them moved alone, the terms in doc/test_inject.md apply.
