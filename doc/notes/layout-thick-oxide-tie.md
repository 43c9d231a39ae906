# Lower well tie too close to the thick oxide of mo2

The 20 µm fingers put the foot of each pmos finger more than 20 µm from the well tie above the gate straps, which LU.a allows at most, so a second ntap1 runs along the foot of the row. Its Activ first ended 1.6 µm below the foot of the 20 µm fingers. mo2's fingers are 20.76 µm long and start 0.76 µm lower so that all gates meet one strap, and the kit's DRC deck reported one marker of TGO.b, 0.27 µm from ThickGateOx to Activ outside it, between mo2's ThickGateOx and the tie, 0.22 µm apart.

The lower tie now sits 0.5 µm lower, 0.72 µm clear of mo2's ThickGateOx, and the NWell grows down with it. TGO.b was clean in the next run.
