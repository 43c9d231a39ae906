# Single-finger pmos too close for the thick oxide

The first drawing of the 20 µm finger row kept the old spacing of about 2 µm of Activ between neighbouring pmos devices. The kit's PCell draws ThickGateOx 0.62 µm around each device's Activ, so mpb and mpa, now one finger each, and their neighbours were left with 0.78 µm of space between their ThickGateOx shapes. The kit's DRC deck reported 3 markers of TGO.e, which asks for 0.86 µm or a merged shape, between mon and mo1, between mpb and mpa and between mpa and mo2.

The devices now sit 2.22 µm or more apart in Activ, so their ThickGateOx shapes are at least 0.98 µm apart. TGO.e was clean in the next run.
