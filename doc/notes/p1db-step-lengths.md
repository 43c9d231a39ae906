# The p1db bench ran up to 20 minutes a corner

The p1db bench stepped its drive through nine levels of 25 ns each, 225 ns of a 10 GHz transient with a 5 ps step on the extracted core. On a loaded machine it ran 11 to 20 minutes a corner, the longest runs of CI, and with other jobs running every corner passed signoff's 30-minute limit, so CI failed with ip1db and vcb_peak unmeasured. The steps had been set at five thermal time constants of the HBTs for every level, whatever the level needed.

A run of the old bench at fast with the bias nodes and the output detector saved showed where the time went. At low drive the gain settles within 0.01 dB in 0.5 to 1.5 ns, and near P1dB within about 7 ns. The stage bias (the mean of every collector-base voltage) settles within 2 mV in at most 4 ns below the top step and 10 ns in it. In the top step, -4 dBm at fast, the gain keeps falling through the whole 25 ns and settles only after about 50 ns. That drift comes from the output detector, not from the stages: its rectifier clips, its tap's DC restore moves over tens of ns, and the load that it puts on RFOUT moves with it.

The bench now steps for 5 ns at the six levels up to -10 dBm, 10 ns at -8 and -6 dBm, and 25 ns at -4 dBm, 75 ns in all, and reads the last 40 % of each step. The deck echoes the step lengths into p1db_steps.txt, where the post script reads them, so the schedule stands in one place. The top step keeps its 25 ns and its last 10 ns, so the detector's drift enters input P1dB at fast as it did before. Against the 25 ns steps, input P1dB moves by -0.014 to +0.028 dB and the largest collector-base peak by at most 0.001 V over the four corners (doc/p1db_settling.md, from `make p1db-settling`, extracted core as drawn before the collector redraw). The four corners ran 2.5 to 5.1 minutes each on this machine with other simulations running, against 7.6 minutes at slow and 9.2 at fast for the old bench on the same machine with less load (`signoff sim signoff/nisla_front.toml p1db --corner CORNER --samples 0`, wall time of each run).
