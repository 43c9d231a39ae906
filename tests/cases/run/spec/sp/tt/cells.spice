* The cells of bench sp
* amplifier, extracted by Magic
.subckt amplifier in out vcc gnd
X0 out in gnd gnd npn13G2 Nx=1
C0 out gnd 1f
.ends amplifier

* detector
.subckt detector tap out vcc gnd
R0 tap out 1k
.ends detector
