* Power detector alone, its law at the tap
.include ../cells/power_detector.sp

vcc vcc 0 {vdd}
x1 tap det_p det_n bias_line vcc 0 power_detector
rdp det_p 0 1meg
cdp det_p 0 10p
rdn det_n 0 1meg
cdn det_n 0 10p

* tone at the tap, off and then 5, 10 and 20 mV for 90 ns each
venv env 0 pwl(0 0 20n 0 21n 5m 110n 5m 111n 10m 200n 10m 201n 20m 290n 20m 291n 40m 380n 40m 381n 60m)
bsrc src 0 v=v(env)*sin(2*3.14159265358979*10e9*time)
rsrc src tap 1

* thermal voltage at the run's temperature
bthermal thermal 0 v=1.380649e-23*(temper + 273.15)/1.602176634e-19

.control
op
let supply_ua = -i(vcc)*1e6
let vce_max_v = v(vcc) - v(x1.emitter_p)
echo "supply_ua = $&supply_ua"
echo "vce_max_v = $&vce_max_v"
echo "det_v = $&v(det_p)"
save v(det_p) v(det_n) v(thermal)
tran 5p 470n 0 5p
let reading = v(det_p) - v(det_n)
meas tran off avg reading from=5n to=20n
meas tran on5 avg reading from=90n to=110n
meas tran on10 avg reading from=180n to=200n
meas tran on20 avg reading from=270n to=290n
meas tran on40 avg reading from=360n to=380n
meas tran on60 avg reading from=450n to=470n

* law gain k in rise = k Vt ln I0(A/Vt), I0 from its series, Vt at the run's temperature
meas tran vt avg v(thermal) from=5n to=20n
foreach level 5 10 20 40 60
  let x = $level*1e-3/vt
  let i0 = 1 + (x/2)^2 + (x/2)^4/4 + (x/2)^6/36 + (x/2)^8/576 + (x/2)^10/14400
  let rise = on{$level} - off
  let law_gain = rise/(vt*ln(i0))
  let rise_mv = rise*1e3
  echo "rise_{$level}mv_mv = $&rise_mv"
  echo "law_gain_{$level}mv = $&law_gain"
end
.endc
.end
