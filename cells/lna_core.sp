* LNA core, both stages with their bias

.include noise_stage.sp
.include power_stage.sp
.include bias_core.sp
.include active_bias.sp

.subckt lna_core b1 e1 c1 b2 e2 c2 bias1 bias2 vcc gnd

* stages
xs1 b1 e1 c1 cas1 mid1 gnd noise_stage
xs2 b2 e2 c2 cas2 mid2 gnd power_stage

* reference and mirrors, 1.06 mA for 10:1 and 1.41 mA for 15:1
* Each reference is two instances at its RF devices' density, so the
* kit's draws of the two average. Stage 2's reference runs at 0.78 mA an
* emitter, like Q3, and costs 0.7 mA over a 30:1 mirror.
xcore vcc iref1 iref2 pair_a pair_b pair_e gnd bias_core
xab1 iref1 bias1 gnd active_bias reference_l=0.5u
xab2 iref2 bias2 gnd active_bias reference_l=0.9u

* cascode bases at 0.76 VCC
* The top device then holds Vbe plus VCC/4.2, under 1.5 V at 2.1 V and -40 C,
* and the lower one keeps about 0.5 V at 1.9 V and -40 C.
xrcas1_top vcc cas1 gnd rppd w=1u l=3.7u b=0
xrcas1_bot cas1 gnd gnd rppd w=1u l=12.2u b=0
xrcas2_top vcc cas2 gnd rppd w=1u l=3.7u b=0
xrcas2_bot cas2 gnd gnd rppd w=1u l=12.2u b=0

* interstage: shunt loss across Lc1 sets the gain and flattens the band
xrsh1 vcc c1 gnd rppd w=10u l=2.4u b=0
xcis_a c1 b2 cap_cmim w=31.6u l=31.6u
xcis_b c1 b2 cap_cmim w=31.6u l=31.6u

* output: shunt loss across Lout
xrsh2 vcc c2 gnd rppd w=10u l=3.6u b=0
.ends lna_core
