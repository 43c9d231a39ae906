* nisla-front, X-band receive front end

.include ../models/inductor_q12.sp
.include ../models/rf_pad.sp
.include ../models/lna_core_leads.sp
.include lna_core.sp
.include test_inject.sp
.include power_detector.sp

* receive path, everything but the test tone
.subckt nisla_rx rfin rfout det_p det_n detector_bias vcc gnd

* pads
xpad_in rfin gnd rf_pad
xpad_out rfout gnd rf_pad

* output pad bleed, 2 kohm
* It drains the pad's charge and gives the output port loss below the band,
* where every other element is reactive and mu would sit at exactly 1.
xrbleed rfout gnd gnd rppd w=1u l=7.5u b=0

* input network: DC block, Lb, base choke on the 50 ohm side of Lb
xcdc_in rfin n_in cap_cmim w=36.5u l=36.5u
xlb n_in b1_pin gnd ind_q12 l=0.76n
xlch1 n_in bias1 gnd ind_q12 l=5n

* stage 1 emitter and load
xle1 e1_pin gnd gnd ind_q12 l=0.101n
xlc1 vcc c1_pin gnd ind_q12 l=0.175n

* stage 2 base choke, emitter and load
xlch2 b2_pin bias2 gnd ind_q12 l=5n
xle2 e2_pin gnd gnd ind_q12 l=0.142n
xlout vcc c2_pin gnd ind_q12 l=0.78n

* output DC block, 0.48 pF
xcdc_out c2_pin rfout cap_cmim w=17.8u l=17.8u

* drawn leads of the core, estimated from its layout
xleads b1_pin b1 e1_pin e1 c1_pin c1 b2_pin b2 e2_pin e2 c2_pin c2 lna_core_leads
xcore b1 e1 c1 b2 e2 c2 bias1 bias2 vcc gnd lna_core

* detector tap, Lt into the detector's Ct
xlt rfout tap gnd ind_q12 l=3.5n
xdet tap det_p det_n detector_bias vcc gnd power_detector
.ends nisla_rx

.subckt nisla_front rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl gnd
xrx rfin rfout det_p det_n detector_bias vcc gnd nisla_rx

* test tone and terminations
xpad_test test gnd rf_pad
xtest test rfin rfout replica test_en vcc vddl gnd test_inject

* reference tap on the replica node, the same design as the output's
xlt_reference replica reference_tap gnd ind_q12 l=3.5n

* reference detector, the same cell on the output detector's bias line
xref reference_tap ref_p ref_n detector_bias vcc gnd power_detector
.ends nisla_front
