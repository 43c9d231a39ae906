# Power detector

The power detector turns a 10 GHz amplitude at its `tap` port into a DC difference between DET_P and DET_N. nisla_front places the same cell twice, each behind a tap of the same design: Lt (ind_q12, 3.5 nH) into the cell's own shunt Ct of 12 coupler unit cells. The output detector's Lt comes from the RFOUT pad node. The reference detector's Lt comes from the replica node of test_inject, where one coupler unit and its switch drive two RFIN terminations in series, a replica of the input test path. The test mode reads the gain as the ratio of the two, so you never need the tone's power.

The MIM corner of the couplers and of Ct, the rppd corner of the terminations and the taps' dispersion enter both readings alike and cancel in the ratio (Test-tone injection has the replica and its terms).

The rectifier is eight parallel npn13G2 instances of Nx=1 at 2.25 µA each, collectors on VCC and bases behind a 1 pF DC block. The emitters share a 2 pF hold capacitor and a diode-connected sg13_hv_nmos, so the mean emitter current rises with the tone. A 1:2 NMOS mirror carries that current into a 44 kΩ load, which an 18 µA PMOS source shares, and the load falls by the rise. A matched unfed replica of the same eight instances gives the reference. NMOS source followers at 72 µA buffer the loads. DET_N follows the rectifier and DET_P the replica, so DET_P − DET_N rises with the tone. The block has no enable and stays biased in both modes, so RFOUT sees the same load whether the test mode is on or off.

Both bases are biased through matched 10 kΩ resistors from `bias_line`. Each instance holds a copy of one rectifier instance's stack (a 2.25 µA PMOS source into a diode-connected npn13G2 and an NMOS diode of an eighth of the rectifier's), which joins the line through 1 kΩ. nisla_front ties both instances' lines together, so both rectifiers take the same base voltage, and the copies' draws move both detectors alike and cancel in the ratio.

The collectors stay on VCC, so each HBT holds VCC less the NMOS diode's drop. The diode is long enough that this stays under 1.5 V at 2.1 V and 85 C (design note Detector mirror area, settling and the collector bound).

## Ports

| Port | Direction | Description |
|---|---|---|
| tap | input | end of Lt, DC at ground |
| det_p | output | follower of the replica's load |
| det_n | output | follower of the rectifier's load |
| bias_line | inout | base bias, tied to the other detector's |
| vcc | supply | 1.9 to 2.1 V |
| gnd | ground | substrate and return |

In nisla_front the reference instance's outputs are REF_P and REF_N.

## Sizes

| Element | Size | Reason |
|---|---|---|
| Ct | 12 × cap_cmim 3.2 µm × 3.2 µm, 190 fF | ω²·Lt·Ct of 2.6 with Lt of 3.5 nH, 6.5 dB more tone than 23 cells |
| Tap return | rppd 1 µm × 77 µm, 20 kΩ | holds the tap at ground |
| DC blocks | cap_cmim 26 µm × 26 µm, 1 pF | large against the bases' capacitance |
| Base resistors | rppd 1 µm × 38.6 µm, 10 kΩ | keep the tone off the bias line |
| Rectifier and replica | 8 × npn13G2 Nx=1 each, 2.25 µA an instance | the kit's 10 % draw an instance averages to 3.5 % |
| Emitter capacitors | cap_cmim 36 µm × 36 µm, 2 pF | hold the emitter at 10 GHz |
| Emitter diodes | sg13_hv_nmos 80 µm / 3 µm, 8 fingers | near weak inversion, HBT below 1.5 V |
| Mirrors | sg13_hv_nmos 160 µm / 3 µm, 16 fingers | 1:2, 36 µA, diode and mirror spread the ratio by 0.55 % |
| Loads | rppd 1 µm × 170 µm, 44 kΩ, with sg13_hv_pmos 20 µm / 1 µm at 18 µA | 0.8 V drop, twice the responsivity of a plain resistor |
| Followers | sg13_hv_nmos 100 µm / 0.5 µm at 72 µA | settle the meter's 10 pF within the bench's 75 ns |
| Reference | rppd 64 kΩ into sg13_hv_nmos 10 µm / 2 µm | 18 µA at 2.0 V |
| Bias copy | sg13_hv_pmos 2.5 µm / 1 µm, npn13G2 Nx=1, sg13_hv_nmos 10 µm / 3 µm | one rectifier instance's stack |
| Bias link | rppd 1 µm × 3.5 µm, 1 kΩ, and cap_cmim 26 µm × 26 µm, 1 pF | joins the shared line |

## Matching

The kit draws one saturation-current factor of about 10 % for each npn13G2 instance, whatever its Nx, and the MOS devices' thresholds by Pelgrom's law (7 mV·µm for sg13_hv_nmos). Each detector's responsivity follows its rectifier's current and its mirror's ratio. The shared bias line removes the copies' draws from the ratio. What is left a detector is about 0.7 % from the rectifier's eight HBTs, which the emitter diode's degeneration divides down from 3.5 %, 0.55 % from the diode and its mirror, and 0.35 % from the diode's threshold against the line. The followers, the loads and the replica move only the offset, which the tone-off reading removes.

## Reading the detector

With V0 the difference DET_P − DET_N with the tone off and V1 with it on, each detector's figure is V1 − V0, which removes its offset and its replica's mismatch. At 27 C the schematic follows

V1 − V0 = k · Vt · ln(I0(A/Vt))

where A is the tone's amplitude at the tap and k = 10.22, the fit at 10 mV at tt (detector_law bench). k stays within 1 % between 10 and 20 mV at tt, ss and ff, so it cancels in the ratio although the reference tap sits about 6 dB below the output tap at the nominal gain. nisla/detector.py inverts this law for each detector, and the implied gain is

G = 20·log10(A_output / A_reference) − ratio_db

with ratio_db = −11.30 dB, the mean over the 0 and 1 nH needles of 20·log10(A_output / A_reference) less S21 at 10 GHz in the testmode bench at tt with no mismatch sample. The tone's power, the cable's loss and the needle's inductance scale both amplitudes alike and drop out.

A reading is valid only inside the law's range, and nisla/detector.py rejects a difference of either detector below 5 mV or above 150 mV, with a message to raise or lower the tone. Below 5 mV the meter's resolution and drift take more than 0.1 dB. 150 mV is the rise for a tap tone of about 41 mV. At 40 mV the detector_law bench reads 144 mV at tt, where k stands 3.4 % above its 10 mV fit. Further up the law bends, and from about 300 mV the followers' sinks run out of headroom, so both readings clip and the implied gain would read the design constant whatever the gain.

## Figures

Every figure below has power_detector and test_inject as schematics, with no mismatch. The detector_law bench drives the tap of one detector from an ideal 10 GHz source in steps of 5, 10, 20, 40 and 60 mV and loads each output with 1 MΩ and 10 pF. The ratio bench holds the whole front end, with lna_core extracted from its layout: it reads receive-mode S21 at 10 GHz with 50 Ω on both RF pads, then opens both pads, sets TEST_EN high, drives TEST with 1 V behind 50 Ω and reads both taps. Run them with `signoff sim signoff/nisla_front.toml detector_law --corner tt`, and likewise for ratio and the other corners. The ss and ff figures at 27 C add `--at temp=27`.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Rise at a tap tone of 5, 10, 20 and 40 mV | 2.58, 9.79, 38.35, 143.96 mV | tt | detector_law |
| k at 5, 10, 20 and 40 mV | 10.71, 10.22, 10.28, 10.57 | tt | detector_law |
| k at 10 and 20 mV, 27 C | 9.22 and 9.27, 11.14 and 11.21 | ss, ff | detector_law |
| k at 10 mV | 10.68, 8.15, 12.81 | slow, slow_hot, fast | detector_law |
| DET_P with no tone | 0.39 V | tt | detector_law |
| Supply current of one detector | 286 µA, 224 to 353 µA | tt, slow to fast | detector_law |
| Largest HBT Vce at DC | 1.32, 1.14, 1.24, 1.40 V | tt, slow, slow_hot, fast | detector_law |
| Largest HBT Vce at DC, ff at 2.1 V | 1.448, 1.492 V | 27 C, 85 C | detector_law |
| TEST pad, for 1 V behind 50 Ω | 0.926, 0.914, 0.936 V | tt, ss, ff at 27 C | ratio |
| Output tap, for 1 V behind 50 Ω on TEST | 90.5, 86.1, 93.8 mV | tt, ss, ff at 27 C | ratio |
| Reference tap, for 1 V behind 50 Ω on TEST | 45.8, 47.4, 44.8 mV | tt, ss, ff at 27 C | ratio |
| Tap ratio less S21 at 10 GHz | −11.348, −11.369, −11.384 dB | tt, ss, ff at 27 C | ratio |

At −10 dBm available, 0.2 V behind 50 Ω, the output tap sees about 18 mV and the reference tap about 9 mV at tt. The small-signal ratio moves by 0.04 dB over the three processes, against 0.40 dB with the first design's Cref divider. The transient reading with mismatch is in Test-tone injection, section Figures.

This note does not cover any layout or extraction of the detector. The block stays schematic.
