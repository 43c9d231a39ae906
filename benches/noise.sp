* Noise figure at 10 GHz, with and without the test network
.include ../cells/nisla_front.sp

* supplies and receive mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven en 0 0
ren en test_en 1k

* whole front end, switch off
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front
rtest test 0 50
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg
vin src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50

* receive path alone, for the switch's share
* The two copies draw their own mismatch, so in a run with samples nf_switch_db
* mixes the switch's share with the difference of two draws and means nothing.
* The nf_switch row runs without samples.
x2 rfin_rx rfout_rx det_p_rx det_n_rx detector_bias_rx vcc 0 nisla_rx
rdp_rx det_p_rx 0 1meg
rdn_rx det_n_rx 0 1meg
vin_rx src_rx 0 dc 0 ac 1
rsrc_rx src_rx rfin_rx 50 noisy=0
rload_rx rfout_rx 0 50

.control
* The source resistor is noiseless, so inoise is the front end's own noise
* at the input. NF is referred to a 290 K source at every temperature.
noise v(rfout) vin lin 1 10e9 10e9
let nf_full = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set nf_full = $&nf_full
noise v(rfout_rx) vin_rx lin 1 10e9 10e9
let nf_rx = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_switch = $nf_full - nf_rx
echo "nf_db = $nf_full"
echo "nf_rx_db = $&nf_rx"
echo "nf_switch_db = $&nf_switch"

* NF across the band, for the datasheet
* A sweep also makes an integrated noise plot, so step back to the spectrum.
noise v(rfout) vin lin 21 9e9 11e9
setplot previous
let nf_band_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata nf_band.dat nf_band_db
.endc
.end
