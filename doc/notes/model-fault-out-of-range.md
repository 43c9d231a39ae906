# Planted slip outside the model's drive range

The first slip planted to move the model entered stage 2's emitter inductor as 1.48 nH in place of 0.148 nH (the line xle2 of cells/nisla_front.sp with l=1.48n, a patch since replaced). S21 fell to about -2 dB at every corner, so the s21 row caught it, but the model bench stopped at tt with "gain falls at most -0.000 dB up to 4.83 dBm, never 1.0 dB" (`signoff sim` of the sp bench at the four corners and of the model bench at tt on a copy with that line, extracted core). The stage 2 fixture drives B2 with eight fixed amplitudes up to 550 mV, sized for the design, and the degenerated stage no longer compressed within them. A bench that stops prints no figure, so the slip moved no figure of the model.

The planted slip is now the output DC block entered as 7.8 um square in place of 17.8 um (tests/faults/output_block_dropped_digit.patch). It drops S21 to 10.2 to 10.8 dB over the corners (`signoff sim` of the sp bench on a patched copy), and at tt the model bench then fits stage 2 at 4.32 dB and 0.92 dBm in place of 10.12 dB and 2.24 dBm, with the model still within 0.03 dB of the transistors (`make model-fault`). Both runs are on the extracted core. The fixed drive range stays a limit of the model bench: a stage that changes its gain by many dB needs new step amplitudes in its fixture deck, and the bench fails rather than fit it.
