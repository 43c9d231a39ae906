# mu sat at exactly 1 below the band

With both RF ports DC blocked and every element below the band reactive, the front end at 0.1 GHz was a lossless, fully reflecting two-port. mu then tends to 1/|S22|, and the sp bench printed mu_min of 1.00002 at fast, met by numerical noise alone.

A 2 kohm rppd from the RFOUT pad to ground gives the output port real loss below the band and drains the pad's charge. mu_min became 1.067 to 1.083 over the corners (sp bench, schematic), for 0.1 dB of S21 at 10 GHz.
