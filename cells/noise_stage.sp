* Noise stage, cascode

.subckt noise_stage in e out cas mid gnd

* input pair, two Nx=10 at 6 mA each halves rb for noise
xq1a mid in e gnd npn13G2 Nx=10
xq1b mid in e gnd npn13G2 Nx=10

* Cbe padding, 165 fF, lowers the device's fT seen at the input
* from about 400 GHz so the matched stage does not compress before -10 dBm
xcex in e cap_cmim w=10.5u l=10.5u

* cascode, base held by lna_core
xq2 out cas mid gnd npn13G2 Nx=10

* cascode base bypass, 1 pF beside Q2
xccas cas gnd cap_cmim w=25.8u l=25.8u
.ends noise_stage
