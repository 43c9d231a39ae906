* Model fixture, stage 1 alone at 10 GHz
.include ../cells/nisla_front.sp

* supplies and receive mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven en 0 0
ren en test_en 1k
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front
rtest test 0 50
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg
rload rfout 0 50

* Hold stage 2's collector at AC ground
* Stage 2 stays biased and loads B2 as it does in place, but never swings,
* so the compression seen at B2 is stage 1's and B2's own.
cshort x1.xrx.c2 vcc 100p

* drive behind 50 ohm, input amplitude (half the EMF) in steps of 2.5 ns
* 10, 15, 20, 30, 40, 60, 80, 100, 150, 200, 250 and 300 mV
* The dense low steps give c3, from those within 0.1 dB of the first step's gain.
venv env 0 pwl(
+ 0 0.02 2.5n 0.02
+ 2.51n 0.03 5n 0.03
+ 5.01n 0.04 7.5n 0.04
+ 7.51n 0.06 10n 0.06
+ 10.01n 0.08 12.5n 0.08
+ 12.51n 0.12 15n 0.12
+ 15.01n 0.16 17.5n 0.16
+ 17.51n 0.2 20n 0.2
+ 20.01n 0.3 22.5n 0.3
+ 22.51n 0.4 25n 0.4
+ 25.01n 0.5 27.5n 0.5
+ 27.51n 0.6 30n 0.6
+ )
bsrc tone 0 v=v(env)*sin(2*3.14159265358979*10e9*time)
vin src tone dc 0 ac 1
rsrc src rfin 50 noisy=0

.control
* small-signal transfer to B2 and noise at B2
ac lin 1 10e9 10e9
let transfer = mag(v(x1.xrx.b2))
echo "stage1_transfer = $&transfer"
noise v(x1.xrx.b2) vin lin 1 10e9 10e9
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "stage1_nf_db = $&nf"

* stepped drive
* The time points stay as solved, since linearize would bend the low steps'
* gain, a few mdB, by its straight lines between them.
save v(src) v(x1.xrx.b2)
tran 4p 30n 0 4p
set wr_singlescale
set wr_vecnames
wrdata stage1.dat v(src) v(x1.xrx.b2)
.endc
.end
