# Power detector

The power detector turns a 10 GHz amplitude at its `tap` port into a DC difference between DET_P and DET_N. nisla_front places the same cell twice. The output detector reads the RFOUT pad node through Lt (ind_q12, 3.5 nH), and the reference detector reads the TEST pad node through Cref, one coupler unit cell in parallel with two in series (1.5 cells, 24 fF). Each instance has its own tap shunt Ct of 23 coupler unit cells. The test mode reads the gain as the ratio of the two, so you never need the tone's power.

The output tap runs above its resonance, so its ratio goes as 1/Ct and cancels the coupler's MIM spread. The reference tap is Cref over Cref plus Ct, a ratio of like devices that no MIM corner moves.

The rectifier is an npn13G2 with its collector on VCC and its base behind a 1 pF DC block. Its emitter sits on a 2 pF hold capacitor and a diode-connected sg13_hv_nmos, so the mean emitter current rises with the tone. A 1:2 NMOS mirror carries that current into a 44 kΩ load, which an 18 µA PMOS source shares, and the load falls by the rise. A matched replica with no tone gives the reference. Both bases are biased through matched 10 kΩ resistors from a copy of the rectifier's own stack (an 18 µA PMOS source into a diode-connected npn13G2 on the same NMOS diode), so the rectifiers carry that current at every corner. NMOS source followers at 72 µA buffer the loads. DET_N follows the rectifier and DET_P the replica, so DET_P − DET_N rises with the tone. The block has no enable and stays biased in both modes, so RFOUT sees the same load whether the test mode is on or off.

The collectors stay on VCC, so each HBT holds VCC less the NMOS diode's drop. The diode is narrow enough that this stays under 1.5 V at 2.1 V, as the design note Detector responsivity and the 1.5 V collector bound explains.

## Ports

| Port | Direction | Description |
|---|---|---|
| tap | input | end of Lt or Cref, DC at ground |
| det_p | output | follower of the replica's load, 0.44 V at tt |
| det_n | output | follower of the rectifier's load |
| vcc | supply | 1.9 to 2.1 V |
| gnd | ground | substrate and return |

In nisla_front the reference instance's outputs are REF_P and REF_N.

## Sizes

| Element | Size | Reason |
|---|---|---|
| Ct | 23 × cap_cmim 3.2 µm × 3.2 µm, 365 fF | ω²·Lt·Ct of 5.0 with Lt of 3.5 nH, unchanged loading of RFOUT |
| Tap return | rppd 1 µm × 77 µm, 20 kΩ | holds the tap at ground |
| DC blocks | cap_cmim 26 µm × 26 µm, 1 pF | large against the base's capacitance |
| Base resistors | rppd 1 µm × 38.6 µm, 10 kΩ | keep the tone off the bias node |
| Rectifier and replica | npn13G2 Nx=1, 18 µA | small base capacitance on the tap |
| Emitter capacitors | cap_cmim 36 µm × 36 µm, 2 pF | 8 Ω at 10 GHz against the diode's 1/gm |
| Emitter diodes | sg13_hv_nmos 40 µm / 1 µm | near weak inversion, HBT below 1.5 V |
| Mirrors | sg13_hv_nmos 80 µm / 1 µm | 1:2, 36 µA |
| Loads | rppd 1 µm × 170 µm, 44 kΩ, with sg13_hv_pmos 20 µm / 1 µm at 18 µA | 0.8 V drop, twice the responsivity of a plain resistor |
| Followers | sg13_hv_nmos 100 µm / 0.5 µm at 72 µA | settle the meter's 10 pF within the bench's 75 ns |
| Reference | rppd 64 kΩ into sg13_hv_nmos 10 µm / 2 µm | 18 µA at 2.0 V |
| Bias stack | sg13_hv_pmos 20 µm / 1 µm, npn13G2 Nx=1, sg13_hv_nmos 40 µm / 1 µm | a copy of the rectifier's stack |

## Reading the detector

With V0 the difference DET_P − DET_N with the tone off and V1 with it on, each detector's figure is V1 − V0, which removes its offset and its replica's mismatch. At 27 C the schematic follows

V1 − V0 = k · Vt · ln(I0(A/Vt))

where A is the tone's amplitude at the tap and k = 10.44, the fit at 10 mV. The NMOS diode keeps part of the rise for itself and moves toward moderate inversion as the current rises, so k grows slowly with A. Both detectors are the same cell and see amplitudes within about 1 dB of each other, so k cancels in their ratio. nisla/detector.py inverts this law for each detector, and the implied gain is

G = 20·log10(A_output / A_reference) − ratio_db

with ratio_db = 20·log10(25 Ω · |Yc| · r_output / r_reference) = −16.84 dB. Yc is the coupler's short-circuit current into the RFIN pad node over the TEST voltage, and each r is a tap's voltage over its pad's. A coupler current into a node held at 50 Ω acts as a 50 Ω source, which is where the 25 Ω comes from. The tone's power, the cable's loss and the needle's inductance scale both amplitudes alike and drop out.

## Figures

Every figure below has power_detector and test_inject as schematics. The ratio bench holds the whole front end, whose lna_core is extracted from its layout, and it gave the same figures to the digits shown with lna_core as a schematic. The detector_law bench drives the tap of one detector from an ideal 10 GHz source and loads each output with 1 MΩ and 10 pF. The ratio bench holds the RFIN pad node shorted, drives TEST and RFOUT from ideal sources in turn with TEST_EN high, and reads both taps and the coupler current at 10 GHz. Run them with `signoff sim signoff/nisla_front.toml detector_law --corner tt` and likewise for ratio. The slow and fast rows of the ratio bench add `--at temp=27`.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Rise at a tap tone of 5, 10 and 20 mV | 2.44, 10.00, 39.42 mV | tt | detector_law |
| k at 5, 10 and 20 mV | 10.12, 10.44, 10.57 | tt | detector_law |
| DET_P and DET_N with no tone | 0.44 V | tt | detector_law |
| Supply current of one detector | 299 µA | tt | detector_law |
| Largest HBT Vce at DC | 1.31, 1.14, 1.23, 1.41 V | tt, slow, slow_hot, fast | detector_law |
| Supply current of one detector over corners | 234 to 366 µA | slow, fast | detector_law |
| k at 10 mV over corners | 10.88, 8.58, 12.76 | slow, slow_hot, fast | detector_law |
| Output tap ratio r_output at 10 GHz | 0.1545, 0.1395, 0.1731 | tt, slow 27 C, fast 27 C | ratio |
| Reference tap ratio r_reference at 10 GHz | 0.05337, 0.05387, 0.05278 | tt, slow 27 C, fast 27 C | ratio |
| Coupler Yc at 10 GHz | 1.987, 2.174, 1.796 mS | tt, slow 27 C, fast 27 C | ratio |
| ratio_db | −16.84, −17.03, −16.64 dB | tt, slow 27 C, fast 27 C | ratio |

The coupler moves by +0.78 and −0.87 dB at slow and fast, which is the cap_cmim corner, and the output tap by −0.89 and +0.99 dB against it. The reference tap moves by 0.1 dB or less. What is left in ratio_db is −0.19 and +0.21 dB, a little over-cancellation by the output tap.

This note does not cover a detector with mismatch alone, the ratio at temperatures other than 27 C, or any layout or extraction of the detector. The block stays schematic. The testmode bench runs both detectors inside the front end with mismatch, as Test-tone injection, section Figures, reports.
