* Test terminations at 10 GHz, added by TEST_EN on the pad nodes
.include ../cells/nisla_front.sp
.csparam vddl_level={vddl}

* supplies, receive mode first
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ven test_en 0 dc 0
x1 rfin rfout test test_en det_p det_n ref_p ref_n vcc vddl 0 nisla_front

* ideal sources on the RF pads, the tester's 50 ohm on TEST
vrfin rfin 0 dc 0 ac 1
vrfout rfout 0 dc 0 ac 0
rtest test 0 50
rdp det_p 0 1meg
rdn det_n 0 1meg
rrp ref_p 0 1meg
rrn ref_n 0 1meg

.control
* receive mode, each pad node's admittance with the other shorted
ac lin 1 10e9 10e9
let rfin_off = -i(vrfin)
alter vrfin acmag = 0
alter vrfout acmag = 1
ac lin 1 10e9 10e9
let rfout_off = -i(vrfout)

* test mode
alter ven dc = $&vddl_level
op
let load_gate_v = v(x1.xtest.load_gate)
let shift_v = v(x1.xtest.shift)
echo "load_gate_v = $&load_gate_v"
echo "shift_v = $&shift_v"
ac lin 1 10e9 10e9
let rfout_on = -i(vrfout)
alter vrfout acmag = 0
alter vrfin acmag = 1
ac lin 1 10e9 10e9
let rfin_on = -i(vrfin)

* added impedance, 1/(Y(on) - Y(off)), as resistance and angle
let rfin_added = 1/(rfin_on - ac1.rfin_off)
let rfout_added = 1/(ac3.rfout_on - ac2.rfout_off)
let rfin_added_ohm = mag(rfin_added)
let rfin_added_deg = 180/pi*cph(rfin_added)
let rfout_added_ohm = mag(rfout_added)
let rfout_added_deg = 180/pi*cph(rfout_added)
let rfin_added_real_ohm = 1/real(rfin_on - ac1.rfin_off)
let rfout_added_real_ohm = 1/real(ac3.rfout_on - ac2.rfout_off)
echo "rfin_added_ohm = $&rfin_added_ohm"
echo "rfin_added_deg = $&rfin_added_deg"
echo "rfin_added_real_ohm = $&rfin_added_real_ohm"
echo "rfout_added_ohm = $&rfout_added_ohm"
echo "rfout_added_deg = $&rfout_added_deg"
echo "rfout_added_real_ohm = $&rfout_added_real_ohm"
.endc
.end
