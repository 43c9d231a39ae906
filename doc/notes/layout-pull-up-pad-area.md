# The pull-up's source pad was under the Metal1 area limit

mpull is 0.3 µm wide, so its source contact strip is only 0.3 µm long. The 0.29 µm square Metal1 pad that the script put over it for the Via1 gave 0.084 µm² with the strip, under the 0.09 µm² of M1.d, and the first DRC run reported it.

The pad is now 0.36 µm by 0.40 µm, and M1.d was clean in the next run.
