# Power detector

The power detector turns the 10 GHz amplitude at RFOUT into a DC difference between DET_P and DET_N. A lumped inductor Lt (ind_q12, 3.5 nH, placed in the top level) runs from the RFOUT pad node to the `tap` port, where a cap_cmim shunt Ct of 23 coupler unit cells goes to ground. The pair runs above its resonance, with ω²·Lt·Ct of 5.0 at 10 GHz, so the tap ratio goes as 1/(ω²·Lt·Ct − 1) and falls as Ct rises. The coupler's current rises with the same MIM capacitance, so the two spreads cancel in the test-mode reading.

The tap drives the base of an npn13G2 emitter follower through a 1 pF DC block. Its emitter sits on an 18 µA sink and a 2 pF hold capacitor, so the mean emitter voltage rises by Vt·ln(I0(A/Vt)) for a base tone of amplitude A. A matched replica with no tone gives the reference. Both bases are biased from one node through matched 10 kΩ resistors, and each emitter drives an sg13_hv_pmos source follower to its output. The block has no enable and stays biased in both modes, so RFOUT sees the same load whether the test mode is on or off.

The base bias node sits a fixed 0.47 V below VCC, set by a resistor-fed reference current in an rppd. Each HBT therefore holds its Vbe plus that drop, 1.09 to 1.31 V, at every supply. The emitters are then only 0.7 to 0.8 V above ground, which is below the Vgs of an sg13_hv_nmos, so the followers are PMOS with each body tied to its own source and fed from VCC by a PMOS mirror.

The base is not connected directly to the tap. Lt is a DC path, and the 50 Ω next stage on RFOUT is DC coupled in the benches. A base at the tap would be pulled to ground through Lt. In a test with the base at the tap and a 50 Ω load to ground, the base sat at 1.2 mV, both HBTs were off and Vce reached 2.0 V. A 20 kΩ rppd holds the tap and the pad at ground when RFOUT has no DC load of its own.

## Ports

| Port | Direction | Description |
|---|---|---|
| tap | input | end of Lt away from RFOUT, DC at ground |
| det_p | output | follower of the rectifier emitter, about 1.54 V at tt |
| det_n | output | follower of the replica emitter |
| vcc | supply | 1.9 to 2.1 V |
| gnd | ground | substrate and return |

## Sizes

| Element | Size | Reason |
|---|---|---|
| Ct | 23 × cap_cmim 3.2 µm × 3.2 µm, 365 fF | ω²·Lt·Ct of 5.0 with Lt of 3.5 nH |
| DC blocks | cap_cmim 26 µm × 26 µm, 1 pF | 1.2 % amplitude loss into the base |
| Tap return | rppd 1 µm × 77 µm, 20 kΩ | negligible against the 44 Ω of Ct |
| Rectifier and replica | npn13G2 Nx=2, 18 µA | gm·re of 1 %, small base capacitance on the tap |
| Emitter capacitors | cap_cmim 36 µm × 36 µm, 2 pF | 8 Ω at 10 GHz against 1/gm of 1.5 kΩ |
| Base resistors | rppd 1 µm × 38.6 µm, 10 kΩ | under 0.5 mV drop from the base current |
| Followers | sg13_hv_pmos 100 µm / 0.5 µm, 71 µA | low Vgs, gain 0.99 into 1 MΩ and 10 pF |
| Follower sources | sg13_hv_pmos 80 µm / 1 µm | saturated with 0.36 V or more across them |
| Reference | rppd 64 kΩ into sg13_hv_nmos 10 µm / 2 µm | 18 µA at 2.0 V |
| Bias drop | rppd 26 kΩ with an 18 µA sink | 0.47 V below VCC |

## Reading the detector

With V0 the difference DET_P − DET_N with the tone off and V1 with it on, the tester's figure is V1 − V0, which removes the offset. At 27 C and tt the schematic follows

V1 − V0 = s · Vt · ln(I0(r·A/Vt))

where A is the amplitude at RFOUT, r = 0.1523 is the tap ratio and s = 0.928 is the product of the follower gain (0.991) and the rectifier's own factor (0.936). A fit of s at 20, 70 and 200 mV leaves residuals of 0.11 % or less. The rectifier factor comes from the 1.2 % loss in the DC block, the emission coefficient of 1.018 and the emitter resistance, so you must use s and not the ideal law, which would read 0.29 dB low.

## Figures

All figures are from schematic simulations in ngspice, with the 50 Ω source and 50 Ω load on RFOUT, Lt as ind_q12 with l=3.5n, and each output loaded by 1 MΩ and 10 pF. The decks (op.sp, ac.sp, tran.sp, startup.sp) were run outside the repository and are not part of it.

| Figure | Value | Corner | Deck |
|---|---|---|---|
| Tap ratio at 9, 10, 11 GHz | 0.213, 0.153, 0.111 | tt | ac.sp |
| Tap branch impedance at 9, 10, 11 GHz | 31+j230, 47+j300, 72+j390 Ω | tt | ac.sp |
| Loss on a 50 Ω through path at 9, 10, 11 GHz | 0.17, 0.14, 0.11 dB | tt | ac.sp |
| Tap ratio at 10 GHz with cap_bcs, cap_wcs | +0.96 dB, −0.86 dB | tt | ac.sp |
| Delta at RFOUT 20, 70.7, 200 mV | 0.083, 1.029, 7.70 mV | tt | tran.sp |
| Follower gain d(DET)/d(emitter) | 0.991 (0.986 to 0.993 over corners) | tt | tran.sp |
| Delta over gain times ideal law | 0.935, 0.936, 0.936 | tt | tran.sp |
| Emitter settling to 1 % after the tone starts | 15 ns (9 to 23 ns over corners) | tt | tran.sp |
| DET settling to 1 % and 0.1 % | 65 ns, 94 ns | tt | tran.sp |
| Supply current | 231 µA (182 to 285 µA over corners) | tt | op.sp |
| Largest Vce at DC | 1.19, 1.21, 1.09, 1.31 V | tt, slow, slow_hot, fast | op.sp |
| Largest Vce with mismatch, 6 samples | 1.22, 1.10, 1.33 V | slow, slow_hot, fast | op.sp |
| Offset DET_P − DET_N without mismatch | below 1 nV | all four | op.sp |
| Offset with mismatch, 6 samples | −4.6 to +5.6 mV, σ 3.8 mV | tt | op.sp |
| V1 − V0 with mismatch, samples 1 and 5 | +0.3 %, −0.9 % against nominal | tt | tran.sp |
| Supply current settled within 2 % after a 100 ns ramp | 330 ns (260 to 400 ns) | tt | startup.sp |

The responsivity moves with Ct as intended. Read through the tt law, a 70.7 mV tone reads +0.95 dB high with cap_bcs and −0.85 dB low with cap_wcs. A coupler whose current goes as its capacitance moves −0.92 and +0.83 dB, which leaves +0.03 and −0.02 dB. With the ss and ff processes at 27 C the residual is +0.08 and −0.06 dB. At the slow, slow_hot and fast corners the law's temperature dependence dominates (+0.22, −1.69 and +2.09 dB before the coupler), so the reading holds only at 27 C.

A 1 V tone at RFOUT (+10 dBm) leaves the rectifier with Vbe between 0.47 and 0.83 V and its collector-base junction reverse biased by at least 0.32 V at tt, and 0.29 V at slow_hot. DET_P rises by 0.10 V and the follower sources stay saturated.

Not run: the detector inside the whole front end, the test-mode bench with the coupler, mismatch at 20 and 200 mV, and any layout or extraction. The block stays schematic.
