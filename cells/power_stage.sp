* Power stage, cascode

.subckt power_stage in e out cas mid gnd

* driver, three Nx=10 at about 8 mA each
xq3a mid in e gnd npn13G2 Nx=10
xq3b mid in e gnd npn13G2 Nx=10
xq3c mid in e gnd npn13G2 Nx=10

* cascode spread over three Nx=10 so self-heating stays near 15 K
xq4a out cas mid gnd npn13G2 Nx=10
xq4b out cas mid gnd npn13G2 Nx=10
xq4c out cas mid gnd npn13G2 Nx=10

* cascode base bypass, 2 pF split beside the three devices
xccas_a cas gnd cap_cmim w=21u l=21u
xccas_b cas gnd cap_cmim w=21u l=21u
xccas_c cas gnd cap_cmim w=21u l=21u
.ends power_stage
