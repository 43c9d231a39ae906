Design review
=============

The plan was reviewed against the specification before design work, a second review of the plan added cases R1 to R5, a review of the ratio reading added cases 11 to 14, a review of the signed-off front end added cases 15 to 19 and R6, a review of the core on silicon terms and of the replica reading added cases 25 to 33, a review of the documents added case 34, and a run of the kit's wide-line spacing rules added case 35. The gain trim's cases 20 to 24 are not built yet, and signoff/pending lists the trim. Case 29, the model past P1dB, has its row below and is not fixed yet. Each finding below has its failing case, its severity, the fix, and the row or run that covers it, with what that run showed. Figures are from the CI run of ``signoff run signoff/nisla_front.toml`` on this tree, with lna_core extracted from its layout, the lead model of its drawn leads in place, and test_inject and power_detector as schematics, unless another bench is named. The named block benches (inject, ratio) are ``signoff sim`` runs on this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - What the run showed
   * - 1
     - A mirror with an emitter-follower helper puts the reference HBT at two Vbe (1.5 to 1.8 V), and its resistor sees VCC less two Vbe, so the stage currents collapse at slow.
     - high
     - A PTAT bias core (1:8 delta-Vbe pair, PMOS mirror, current-sensed start-up) feeds plain diode-connected npn13G2 references. No HBT stands on two junctions.
     - rows vce_dc, startup, startup_bias, power, function at slow; the startup bench prints both stage currents
     - Vce at most 1.41 V (fast); stage 1 7.33 mA and stage 2 14.31 mA at slow; function 16.71 dB at slow.
   * - 2
     - Input P1dB budgeted from stage 2 alone; with both stages it misses -10 dBm at fast.
     - high
     - Both stages are in the p1db bench. A 165 fF base-emitter pad on Q1 keeps stage 1 from compressing first, and S21 stays below 19 dB at fast.
     - row ip1db at every corner
     - -4.92 dBm at fast, worst -7.05 dBm at slow.
   * - 3
     - S21 budgeted at 10 GHz only; the 1/f tilt and the interstage shift take 11 GHz below 15 dB at slow_hot.
     - high
     - Resistive loads across Lc1 and Lout keep the interstage and output at low Q; the sp bench prints S21 at 9, 10 and 11 GHz.
     - rows s21 and function at every corner
     - slow_hot 16.62 / 16.38 / 16.00 dB at 9 / 10 / 11 GHz; fast at most 18.20 dB.
   * - 4
     - A tap of like devices cancels none of the coupler's MIM spread, and the 27 C law misreads at -40 and 85 C.
     - high
     - The tap is Lt (3.5 nH) into 23 coupler unit cells, so it goes as 1/C. The row runs at 27 C on tt, ss and ff at 1.9 and 2.1 V with six mismatch samples. The gain is now read as the ratio of two detectors, so the law's temperature and process terms cancel as well.
     - row testmode; ratio bench at tt, slow and fast, 27 C
     - worst 0.74 dB (ff, 2.1 V, sample 6) of 36 runs. ratio_db moves by -0.19 and +0.21 dB at slow and fast, the coupler's MIM corner being +0.78 and -0.87 dB.
   * - 5
     - With RFIN open on the tester the reading follows (50 + Zin)/2 and not S21.
     - high
     - TEST_EN switches a 50 ohm termination onto the RFIN pad node, and the testmode bench leaves RFIN open.
     - row testmode
     - as in 4. The board case, with RFIN also terminated in 50 ohm off chip, lies outside the specification and reads 3.44 dB low at tt (``make board``, one run), which the README states.
   * - 6
     - A series ωL/12 in the inductor model drops 0.1 to 0.3 V of DC and costs stage 2 about 2 dB of output P1dB.
     - medium
     - The inductor model keeps the spiral's DC resistance apart and puts the rest of the loss across L. The cascode bases sit at 0.76 VCC from an rppd divider.
     - rows ip1db and vce_dc at slow and fast
     - -7.05 dBm at slow; Vce 1.39 V at slow, 1.41 V at fast.
   * - 7
     - Lb at Q of 12 and a 3 nH base choke cost about 0.85 dB, so NF at slow_hot nears the limit.
     - medium
     - The 5 nH choke joins on the 50 ohm side of Lb, and Q1 is two Nx=10 devices to halve rb.
     - row nf at slow_hot
     - 3.09 dB at slow_hot, 2.16 dB at tt, with the b1 lead's 0.91 ohm in the lead model.
   * - 8
     - The bias loop is a feedback loop whose stability must be shown.
     - medium
     - The bias core has no amplifier in its loop. The startup row requires the supply current to settle within 2 %, which a ringing loop never does.
     - row startup
     - 171 to 321 ns after a 10 ns ramp, and at most 336 ns over 40 mismatch samples.
   * - 9
     - Thermal settling at each drive step and 36 test-mode runs were not in the CI time.
     - medium
     - Each drive step lasts 25 ns (five thermal time constants) and the last 10 ns are measured.
     - CI run time
     - the whole CI run took 1331 s on eight cores, 1227 s of it the front end's rows with the model bench, the 40 startup and 10 sp mismatch samples, and 11 s its two planted circuit slips. The extracted core first ran the transient benches 2.5 to 5 times slower than the schematic, and its multi-emitter HBTs and 20 um PMOS unit fingers brought the test-mode run to within 12 % of it (design notes on single-emitter tiling and on the PMOS unit fingers).
   * - 10
     - Switch on-resistance at ss with a 1.08 V gate moves the coupler current.
     - medium
     - The coupler switch is 24 um of sg13_lv (26 ohm at tt, 21 to 36 ohm over corners) against the coupler's 500 ohm.
     - row testmode at ss
     - ss runs within 0.65 dB.
   * - R1
     - The RFOUT pad is also open on the tester, so the output sees only the detector tap and the reading is 6 dB high.
     - high
     - TEST_EN also switches a 50 ohm load onto the RFOUT pad node, through a 4 pF DC block whose inner node sits at 0.8 VCC so the sg13_hv switch stays off at full receive swing. The testmode bench leaves both RF pads open.
     - row testmode; inject bench
     - as in 4. With the VCC gate of finding 11 the load's added real part moves from 46.5 to 53.1 ohm over tt, slow and fast at 27 C (inject bench), against 41.6 to 52.6 ohm before.
   * - R2
     - A bias core stuck near zero current passes settle_ns and power, and a fast ramp can kick it alive where a slow one would not.
     - high
     - The startup bench finds the operating point of two copies of the front end, then powers one with a 10 ns ramp and one with a 1 ms ramp. The own row startup_bias requires both stages' currents at the end of each run within 5 % of the operating point, read through the load inductors Lc1 and Lout, which stay outside the core that is to be drawn. An operating point below half of the smallest stage current at any corner of the specification (4.2 and 8.2 mA) is taken for a core near zero and fails the row.
     - row startup_bias
     - at most 0.00003 % off at the four corners. The first start-up circuit did stick at fast (design note Bias core stuck at the fast corner).
   * - R3
     - 1 nH of needle inductance on TEST moves the reading by more than the whole limit.
     - high
     - A second instance of the power detector reads the tone on the TEST pad through Cref, and the gain is the ratio of the two detectors, so the needle scales both alike. The testmode bench runs 0 and 1 nH with the same sample and keeps the worse.
     - row testmode
     - 1 nH raises both detectors' differences 2.1 to 2.3-fold, and the implied gain moves by -0.002 to +0.015 dB over the 36 runs.
   * - R4
     - NF has no reference temperature, so a failing part can pass at 85 C.
     - high
     - The noise bench's source resistor is noiseless, so inoise is the front end's own noise, and nf_db = 10 log(1 + Na/(4k 290 K 50 ohm)) at every temperature.
     - row nf at slow_hot (85 C)
     - 3.09 dB at slow_hot.
   * - R5
     - The stage gains do not add up to the S21 target, and 11 GHz misses at slow_hot.
     - high
     - The stage gains were not budgeted apart; the whole chain was sized by simulation at 9, 10 and 11 GHz with compression at every corner.
     - rows s21, ip1db and function at every corner
     - as in 2 and 3.
   * - 11
     - A cross-coupled level shifter for the RFOUT load's gate holds its state when VDDL is absent, and a load left on costs 3.5 dB of S21 in receive mode.
     - medium
     - The load switch's gate comes from a VCC inverter driven by a resistor-fed node that an sg13_hv_nmos on the 1.2 V enable pulls down. With VDDL at 0 V the node sits at VCC and the gate at ground. There is no latch.
     - own row vddl_absent at every corner
     - the gate sits at 19 uV or less at tt, slow, slow_hot and fast (vddl_absent bench).
   * - 12
     - The plan's block diagram joined test_inject behind the input DC block and left out the RFOUT test load.
     - medium
     - The cells join test_inject on the RFIN pad node ahead of Cdc and place the RFOUT load on the RFOUT pad node, as the README's block diagram shows.
     - row testmode with both RF pads open
     - as in 4.
   * - 13
     - Each detector's difference of about 1 mV at -10 dBm needs 20 uV of meter resolution and stability for 0.1 dB.
     - medium
     - The rectifier's emitter current rises into an NMOS diode and a mirror carries the rise into a 44 kohm load, for about ten times the emitter follower's rise. Cref puts the reference within about 1 dB of the output detector's amplitude at the nominal gain.
     - own row testmode_delta, the smallest of both detectors and both needles
     - at least 8.40 mV (ss, 1.9 V, sample 1) of 36 runs.
   * - 14
     - The budget booked one termination, and the RFOUT load's 41 ohm with a VDDL gate left the typical reading 0.5 dB low.
     - medium
     - Both terminations are sized for 50 ohm added at 10 GHz and tt, switch included, and the RFOUT load's switch has a VCC gate.
     - row testmode at tt, slow and fast; inject bench
     - added real parts of 49.9 and 49.6 ohm at tt. The tt runs read from 0.43 dB below to 0.23 dB above S21.

   * - 15
     - Straps of the drawn core carry more than the kit's current-density limits at the tt currents: the stage 1 Metal1 collector bus 6 times, Q2's collector bus 2.8 times, Q4's 1.8 times, the c2 Metal3 sheet 1.25 times, the PMOS source bus 1.6 times, and one stage 1 Via1 cut 0.48 mA against 0.4 mA. DRC and LVS do not see this.
     - high
     - The stage collectors, emitters and bases are stacked plates and sheets, and the bias branches are drawn for 1.5 times their tt currents. layout/paths.toml lists the stage networks and the bias paths with their currents, doc/lna_core_layout.md tables them, and ``make density`` fails when the densest point of a part or path exceeds the kit's limits.
     - ``make density`` in CI
     - 55 solved parts and 33 paths within the limits; the stages are drawn for 22 and 42 mA against 17.8 and 36.4 mA at mean plus three sigma at fast, 85 C and 1.9 V over 20 samples (finding 28).
   * - 16
     - The capacitance-only extraction leaves out the leads in series: about 42 pH on c1 beside Lc1's 0.204 nH, about 3.4 ohm on the b1 bus, and 3.1 ohm on the b2 bus. Added by hand, c1 alone moved S21 at 10 GHz by +1.8 dB and the leads together took NF at tt from 1.98 to 2.28 dB.
     - high
     - The base buses are wider and stacked, layout/leads.py estimates each port lead, emitter return and base bus from the drawn geometry into the generated models/lna_core_leads.sp, cells/nisla_front.sp places it between the lumped inductors and lna_core, and the inductors are sized for the whole path. The b2 bus between the interstage caps and Q3 (0.45 ohm, 32 pH) lies inside one extracted node and stays out of the model. The fill exclusion is drawn into a second GDS for the chip, because Magic reads it as shields. The extracted core's gain over the schematic came from the wiring capacitance on c1 and b2 (design note The extracted core gained over the schematic).
     - every front-end row on the extracted core with the lead model
     - NF 2.17 dB at tt and 3.11 dB at slow_hot, S21 at least 15.93 dB at slow_hot, on the core with its collectors redrawn (finding 28); doc/lna_core_layout.md gives each lead.
   * - 17
     - Each npn13G2 instance draws its own 10 % saturation-current factor. One-instance mirror references and a two-instance PTAT pair spread each stage's current by 11 to 14 %, 2 of 10 samples exceed 90 mW at tt, and at slow_hot the startup bench stops in 2 of 10 samples.
     - high
     - Two-instance references, an eight-against-eight PTAT pair and a 2 um PMOS mirror average the draws. Degeneration cost input P1dB (-11.7 dBm at slow) and was left out (design note Degenerated bias feed lost input compression). signoff's rebuild of the extracted npn13G2 writes the eight diode-connected qa as one device of nx=8, because their count equals qb's Nx, so the extracted mismatch runs draw qa once, and the core current was lowered by 10 % so that the power at tt keeps about 3.5 sigma of the extracted spread below 90 mW (design note Mismatch power on the extracted core). The startup bench relaxes gmin and rshunt for its operating point, with self-heating on.
     - own rows power_mismatch, s21_mismatch and startup_mismatch; stretch rows stage1_spread and stage2_spread
     - at most 76.7 mW at tt and at least 15.61 dB at slow_hot over 10 samples; all 40 startup samples run through. Stage sigma 10.95 and 8.21 % of the mean on the extracted core (stage1_spread missed) and 8.1 and 8.1 % on the schematic.
   * - 18
     - The model's IIP3 was 8.66 dBm at tt against 4.1 dBm from a two-tone of the transistors, because c3 came from a least-squares fit past P1dB and stage 2's came out expanding.
     - medium
     - Each stage's third-order terms come from a low-level two-tone in its fixture, with a quadrature term, and stage 2's compression term is seventh order. The model bench runs a two-tone of the whole front end on transistors at -25 dBm a tone at each corner.
     - own row model_iip3
     - within 0.65 dB at every corner (slow_hot); the stretch row iip3 is 0.20 dBm at slow.
   * - 19
     - The reading moves with the tone's frequency by about 2 dB per GHz against S21's 0.4 dB per GHz, and the README said, without a run, that it holds only at 27 C.
     - low
     - The testmode bench takes the tone frequency as a parameter, and ``make testmode-conditions`` runs it at tt at -40 and 85 C, at 9.9 and 10.1 GHz and at -13 and -7 dBm. The README and the datasheet give the tone's tolerance and the move with temperature.
     - ``make testmode-conditions``, recorded in doc/testmode_conditions.md
     - at tt the error against S21 at 10 GHz is -0.30, -0.25 and -0.15 dB at -40, 27 and 85 C, a tone 0.1 GHz off moves it by 0.23 dB, so the tone's tolerance is 40 MHz, and at -13, -10 and -7 dBm the implied gain lies within 0.012 dB with either needle.
   * - 25
     - The test reading erred by -0.88 dB (ff, 2.1 V, -40 C, a mismatch sample, tone at 10.04 GHz) and +0.54 dB (ss, 1.9 V, 85 C). The rppd terminations' corner gave about 0.45 dB, the detectors' bias mismatch up to 0.42 dB, and an offset of 0.15 dB remained at tt, so a trim behind the reading would gain little.
     - high
     - The reference detector reads a replica of the input test path, one coupler unit and its switch into two copies of the RFIN termination, through a tap of the same design as the output's. Each rectifier is eight Nx=1 instances, both detectors share one bias line, and the design constant comes from the tt run at 2.0 V with no mismatch.
     - row testmode, own stretch row testmode_accuracy at 0.35 dB on the same 36 runs; ``make testmode-conditions`` (doc/testmode_conditions.md) and ``make testmode-terms`` (doc/test_inject.md)
     - over the 36 runs (CI run) the error lies from -0.176 to +0.184 dB, 0.184 dB at worst (tt, 1.9 V, sample 2). Away from 27 C and 10 GHz, with no mismatch, from -0.128 to +0.051 dB, and a tone 100 MHz off moves the reading by at most 0.083 dB.
   * - 26
     - With a 25 ohm source and a 2.5 nH needle the TEST pad resonates, and at -4 dBm both detectors clip, so the implied gain reads the design constant whatever the gain. No check rejected the reading.
     - high
     - nisla/detector.py rejects a difference below 5 mV or above 150 mV, the top of the law's range (a tap tone of about 41 mV, where the law reads 3.4 % above its 10 mV fit), with a message to raise or lower the tone, and the testmode post script fails the run. The README's procedure says what the tester does.
     - tests/test_detector.py and tests/test_scripts.py, with known differences on both sides of each bound
     - every out-of-range case fails with its message, and the in-range cases give their known gains.
   * - 27
     - The PTAT pair's qb kept 0.19 to 0.29 V of Vce at 1.9 V and 85 C, and one sample forward-biased its base-collector junction by 0.42 V. The 2 um PMOS mirror's Vsg took the headroom.
     - high
     - Each PMOS mirror unit is two 20/2 um fingers, which lowers the overdrive by the root of two at the same current and length and leaves the mirror's share of the stage spread where it was (0.32 and 0.33 %, schematic, tt, 20 samples with mismatch on the mirror alone). The own row vce_min holds the smallest Vce of every HBT that is not diode-connected at 0.3 V.
     - own row vce_min at every corner with 10 samples; the startup bench with 20 to 30 samples at the corners and 5 at each crossing, recorded in doc/bias.md
     - at least 0.487 V over the row's 40 samples (qb, slow_hot, sample 6), and 0.476 V over 30 samples at slow_hot; qb at slow_hot has a mean of 0.525 V and a sigma of 19 mV.
   * - 28
     - Current does not spread evenly over the drawn plates: each end stack of Q2's collector plate drew about 28 % of the stage current sideways through 4.3 um of Metal1 (1.28 mA/um at 18 mA), Q4's plate reached 1.21 mA/um at 34 mA, and the first stage 1 strap 113 % of its limit. The own check measured an even share at one emitter, and stage 2 reached 33.4 mA in one sample at fast, 85 C and 1.9 V.
     - high
     - The stages are drawn for 22 and 42 mA, 24 % and 15 % above mean plus three sigma at fast, 85 C and 1.9 V (17.8 and 36.4 mA over 20 samples). Every emitter has its own collector stack in place of heavy end stacks, stage 1 has Metal3 and Metal4 straps, and TopMetal sheets carry c1 and c2. ``make density`` solves each stage's plates, straps and via stacks as a resistor network from the drawn GDS, and its solver has known-answer tests.
     - ``make density`` in CI; tests/test_density.py
     - 55 solved parts and 33 paths within the limits. Stage 1 reaches its first limit at 24.9 mA and stage 2 at 56.0 mA.
   * - 29
     - The model's stage 1 takes an expanding fifth-order term to reach its fitted P1dB and has no turning point, so its gain grows without bound past P1dB, the front end's P1dB from the model comes out 0.6 to 2.0 dB early, its quadrature term rings the integrator above P1dB, and its S21 is flat where the transistors' falls 0.65 dB across the band.
     - high
     - Not fixed yet. The plan fits each stage's large-signal curve to steps as long as the p1db bench's, saturates it past its range, and gives the gain the transistors' slope across the band.
     - not covered yet; the model's own rows on its compression and its S21 at 9 and 11 GHz come with the repair
     - the model bench of the CI run still holds S21 at 10 GHz within 0.028 dB and IIP3 within 0.69 dB (rows model_s21 and model_iip3), which does not test the model past P1dB.
   * - 30
     - A larger replica coupler makes the replica node follow C as about C to the power 0.75 against 0.99 on the amplified path, and its switch ten times more, so about 0.3 dB stays at slow.
     - high
     - The replica is built from whole units of the input path. Seven arrangements were compared on the ratio bench over 18 conditions, and one coupler unit into two terminations spread least (plus or minus 0.10 dB), so the two detectors see tones about 6 dB apart, which the law's flatness makes cost under 0.03 dB (design note Replica reference: accuracy against amplitude).
     - own stretch row testmode_accuracy and row testmode; ``make testmode-terms``
     - rppd terminations -0.013 to +0.001 dB, couplers and taps -0.001 to +0.015 dB, switches -0.051 to +0.034 dB (small-signal, doc/test_inject.md).
   * - 31
     - Four instances a rectifier only halve the detectors' term, to about 0.21 dB, and the followers' MOS devices do not average with instance count.
     - medium
     - Eight Nx=1 instances a rectifier and replica, one bias copy on a line shared by both detectors, and the emitter diodes and mirrors sized by Pelgrom's law (80 um by 3 um and 160 um by 3 um, about 0.55 % of responsivity spread).
     - own stretch row testmode_accuracy
     - the detectors' share, from one condition (ss, 2.1 V) rerun with their mismatch off, is up to 0.17 dB, above the 0.1 dB budget; every mismatch term together -0.16 to +0.08 dB.
   * - 32
     - The error budget summed to 0.55 dB against a 0.5 dB aim, and the trim section used its root sum square as the error's range.
     - medium
     - The budget is a worst-case sum aimed at plus or minus 0.35 dB over the 36 runs. doc/test_inject.md gives each term as measured. The trimmed spread is measured with the trim, which is not built yet.
     - own stretch row testmode_accuracy
     - 0.184 dB at worst over the 36 runs, against 0.35 dB; the terms as measured are in doc/test_inject.md, where the mismatch term (-0.16 to +0.08 dB) and the temperature and tone terms exceed their bounds.
   * - 33
     - The replica branch loads the TEST pad and lowers every difference, so the smallest falls near 5 mV, and the trim lowers the output detector's difference by up to 3.4 dB more.
     - medium
     - Both tap shunts are cut from 23 to 12 unit cells, which passes 6.5 dB more tone to each detector at 0.02 dB of S21.
     - row testmode_delta over the 36 runs
     - at least 7.32 mV on the reference detector and 22.6 mV on the output detector over the 36 runs (CI run), so the output's difference keeps 3.4 dB of room for the trim.
   * - 34
     - Documents left VCC decoupling unstated, called 1.9 V the corner of largest current and power, and omitted VDDL from the test-mode error.
     - medium
     - Each document states the condition and what the runs leave out.
     - documents only
     - no run
   * - 35
     - The drawn core broke the kit's wide-line spacing rule M2.e to M4.e between wide plates, straps, columns and emitter bars, and signoff's drc, which runs the kit's deck, did not report it.
     - high
     - Plates, sheets and columns keep 0.24 um from the bars and straps; layout/spacing.py checks M1.e to M5.e and M1.f to M5.f with shielding off.
     - ``make spacing`` in CI, with its pytest cases
     - no short space on either drawing; s21_core 15.93 dB at slow_hot.
   * - R6
     - On a fresh clone ``make typ`` stopped at once, because only ``make test`` drew the core that the configuration's layout key names.
     - medium
     - Every target that simulates the front end draws the core first.
     - tests/test_make.py, which dry-runs each such target in a copy of the tracked files
     - every target draws the core before its first simulation.
