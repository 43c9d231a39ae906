* Two-stage model at 10 GHz
.include model_card.sp

* 50 ohm ports, both noiseless
* Stage 2's noise figure comes from the front end's, load included, so the
* model's load must not add its share again.
vin src tones dc 0 ac 1
rsrc src rfin 50 noisy=0
n1 rfin rfout nisla_front_fitted
rload rfout 0 50 noisy=0

* two tones at 9.95 and 10.05 GHz, -25 dBm available each
* The same tones as the transistor two-tone. 20 ns holds a whole number of
* periods of both tones and both products.
vlow tones high sin(0 0.0355656 9.95e9)
vhigh high 0 sin(0 0.0355656 10.05e9)

.control
ac lin 1 10e9 10e9
let s21 = db(2*v(rfout))
echo "model_s21_db = $&s21"
noise v(rfout) vin lin 1 10e9 10e9
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "model_nf_db = $&nf"

* The model holds no charge, so the tones need no settling
save v(src) v(rfout)
tran 1p 20n 0 1p
linearize
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(src) v(rfout)
.endc
.end
