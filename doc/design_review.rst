Design review
=============

The plan of the front end was reviewed against the specification before design work started, by
working concrete cases through it by hand. Each finding below holds a failing case, and the plan
was changed for every one that is marked fixed. No limit of the specification was eased. The
last column names the row, bench or run that covers the finding; a row that is still open is
listed in ``signoff/pending`` with its measured figure.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Each follower at 15 uA has a weak-inversion noise floor of 0.68 uV at 70 C before flicker
       and its current source. Boosted by 5.35, the fast_hot total reaches 61.5 dBA.
     - Serious
     - 30 uA in each follower, a 1000 um by 1 um input device (the lowest noise of the lengths
       swept), and a filtered source bias. The follower share is
       printed by the noise bench.
     - Row snr, figure noise_follower_uv of the noise bench.
   * - R2
     - The PGA feedback pseudo-resistor noise was not budgeted. At 60 GOhm with 4 pF of Cin it
       adds 2.46 uV referred to V_M.
     - Serious
     - At least 300 GOhm at fast_hot and Cin of 8 pF, 0.55 uV.
     - Row snr at fast_hot; pseudo-resistor figures of the pseudo_r bench.
   * - R3
     - mm_d is not bootstrapped. With only 0.35 pF on it, its pseudo-resistor gives 8.6 uV and
       56.8 dBA at fast_hot.
     - Serious
     - 3 pF of cap_cmim on mm_d.
     - Row snr at fast_hot, figure noise_dummy_uv.
   * - R4
     - A 10 MOhm polarisation source with 100 pF puts 3.35 uV in series with V_M at 70 C.
     - Serious
     - 1 GOhm with 100 pF in the bench sensor, 0.36 uV.
     - Noise bench through ``benches/sensor.spice``.
   * - R5
     - The feedback pseudo-resistor sees plus or minus 0.5 V per side at 10 Pa. Two diode-like
       elements give THD of -24 to -27 dB at fast_hot, worse at code 0.
     - Serious
     - Six series elements, at most 50 pA at 0.75 V at fast_hot, and a code-0 case in the thd
       bench.
     - Row thd_10pa at every corner, figure thd_code0_db.
   * - R6
     - With dvdd and rst_n up while avdd still ramps, the search runs on a dead comparator and ends
       at code 0 or 31. With avdd first and dvdd absent, plain up-shifters are undefined.
     - Serious
     - The SoC holds rst_n low until avdd, dvdd and the polarisation have settled. The
       up-shifters hold preset and az high, inj and strobe low while dvdd is absent and avdd
       is above the threshold of the hv devices. No
       power-good detector, because the SoC's power-on reset owns this.
     - Calibration bench (avdd, then dvdd, then rst_n). The crossings' dvdd-first case, with
       rst_n released even before avdd starts, meets gain_calibrated at typical and
       ss_cold_high_avdd (one run each).
   * - R7
     - A polarisation source that ramps with avdd through 10 MOhm and 100 pF drifts by 112 mV of
       V_M equivalent in each settling window, against a 49.5 mV injected step.
     - Serious
     - Polarisation settled before rst_n rises, stated as an integration requirement. The bench
       starts with bp settled.
     - Calibration bench. The crossings' case with the polarisation ramping over 6 ms keeps the
       right code, but the drift of bp reaches the output at about 0.23 V/ms and the tone
       measurement reads it as +4.8 dB of gain, so the requirement stands.
   * - R8
     - Cf0 of 20 units gives trim_range_down of 3.03 dB, which 2.8 fF of fixed feedback
       capacitance breaks. Finite OTA gain takes about 48/A0 dB more.
     - Moderate
     - Cf0 of 18 units counting fixed feedback capacitance, OTA gain of at least 55 dB.
     - Rows trim_range_up, trim_range_down and trim_step.
   * - R9
     - With the threshold at the target the search keeps the lowest gain above it, so the error is
       one-sided, up to a full step.
     - Moderate
     - Threshold 0.14 dB below the target, comparator offset below 1.5 mV sigma (0.73 mV
       measured over eight seeds), random lines at 3 sigma.
     - Rows gain_calibrated and gain_calibrated_mismatch.
   * - R10
     - Counting runs per row and the fault reruns gives 150 to 160 CPU minutes.
     - Moderate
     - Runs counted per row, faults aimed at short benches, a 1.5 ms tone.
     - The CI time recorded in the README.
   * - R11
     - The OTA in unity feedback through a 10 kOhm autozero switch has about 48 degrees, or 38
       with a 50 MHz folding pole, at slow_cold.
     - Moderate
     - An autozero loop probe and a switch of about 1 kOhm.
     - Row autozero_phase_margin.
   * - R12
     - vcm of 0.45 avdd is 1.35 V at slow_cold, and a 1 V swing reaches 0.35 V, below the NMOS
       cascode's need.
     - Moderate
     - vcm of 0.5 avdd from the ladder.
     - Row thd_20pa (stretch) at slow_cold.

Cases on calibration with sound present
---------------------------------------

Two more cases were raised by reading the plan and the specification. Both held for the first
cut, as the runs in the last column show.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A 10 Pa, 1 kHz tone during power-up moved V_M by up to 7.5 mV between autozero release and
       strobe (14 us), 15 percent of the 49.5 mV injected step. The slope keeps its sign over the
       160 us search, so the code settled about 1.4 dB off and was held until the next power-up.
     - Serious
     - Fixed. The strobe comes 3 us after autozero opens and 2 us after the step, and the step
       is doubled (dV_inj of 0.4 avdd). The same tone now moves the input by at most 1.9 mV,
       1.9 percent of the step. The PGA settles to within 0.26 percent of the step at the strobe.
       The change had its own review by reading, below.
     - Rows gain_calibrated_sound at typical and slow_cold with the tone in either polarity (-0.30
       to +0.13 dB in the three runs that finish, the typical run with +10 Pa stops at a logic
       edge as in C1), and trial_settling.
   * - S2
     - The last autozero stores the instantaneous sound on Cin. At slow_cold the feedback
       pseudo-resistor holds that offset for minutes, which takes the headroom needed at 10 Pa.
       A release at a peak of a 10 Pa tone stores about 1 V (-1009 mV at typical, 29 ms later).
     - Serious
     - Open after three attempts. Any release of autozero samples the sound, so the offset can
       only leave through a high-pass that ends with a time constant of some milliseconds and
       fades without an abrupt release. A leak timed by the logic needs the clock for tens of
       milliseconds, about six hours of a transistor run. Three fading servos in the PGA were
       tried and none was landed (the case table below, and the failure note on the output
       offset stored by the last autozero).
     - Row offset_after_sound (project row, typical and slow_cold, at most 50 mV), listed in
       ``signoff/pending`` with -85 to +76 mV.

Findings on the first cut
-------------------------

Read from the landed netlists, benches and a clean-clone run, with single reruns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - 6 of 19 calibration transients stopped with "timestep too small", at avdd of 0.6 to 0.8 V
       or 1 ns after a logic edge. Below the thresholds of the hv devices the dvdd detector
       reported dvdd present, so no latch was forced and all of them resolved at once.
     - Serious
     - Partly fixed. Start-up capacitors hold the detector and every latch in its safe state from
       0 V of avdd, the detector releases them at 0.85 to 0.91 V of dvdd, and the up-shifter
       outputs and the injector's inverter in fe_core switch in a few nanoseconds. Counted runs:
       power-up stops 0 of 72 (21 of 72 before), edge stops 0 of 24 (4 of 24 before). The
       forced-high up-shifter has no output start-up capacitor, which had stopped the path and thd
       benches at fast_hot. In the spec rows run on commit 89c37b2, the nine corner runs, path and
       thd finish, and 3 of 24 calibration runs stop 1 ns after a logic edge. There a single
       Newton iterate puts latch nodes at 1e5 V or more, the PSP model returns NaN, and ngspice
       retries from that NaN. This part was listed as a tool limit, and D2 and D3 below follow it
       on the merged core.
     - Rows gain_calibrated, path_corners and thd_10pa (met), gain_calibrated_mismatch and
       gain_calibrated_sound (open, tool); rows powerup_absent, powerup_latches,
       powerup_decision_latch, powerup_release and powerup_release_level.
   * - C2
     - SNR of 59.2 dBA at fast_hot. The follower's own gate capacitance counts in the factor that
       carries its noise to V_M.
     - Serious
     - Fixed on the drawn core. Follower of 1600/0.75 um at 60 uA (2000/0.75 um until the input
       capacitance was trimmed), dummy at 30 uA with 10 pF, wide degeneration, and a bias filter
       of 10 pF.
     - Row snr at every corner, on the extracted core.
   * - C3
     - A small-signal bench whose operating point failed fell back to a transient one and
       printed a figure without an error.
     - Serious
     - Fixed. Every bench runs with ngspice's transient fallback switched off, so a failed
       operating point stops the run.
     - Every bench at every corner.
   * - C4
     - The stability bench copied the PGA's wiring and replaced the comparator.
     - Moderate
     - Fixed. The PGA cell brings its OTA outputs out as ports, and the bench opens them inside
       the front end as built, loaded by the comparator cell, the wire loads and the modulator.
     - Rows phase_margin, cmfb_phase_margin and autozero_phase_margin.
   * - C5
     - The cases S1 and S2 above.
     - Serious
     - See S1 and S2.
     - See S1 and S2.
   * - C6
     - The small-signal benches reached their operating point only through rshunt=1e15, which
       held the follower's bias filter 315 mV low.
     - Moderate
     - Partly fixed. The bias filter's DC now comes from a replica-biased element, so pbias sits
       within 20 mV of its mirror at every corner. The sensing node still rests on rshunt in the
       small-signal benches (474 mV below vb_in at typical), and without rshunt the operating
       point is not found. Fixed later, see D4.
     - Figures degeneration_v, source_vsd_v, filter_offset_mv and mm_offset_mv of the noise
       bench; the open item bench_op_rshunt.
   * - L1
     - On the drawn core the injector's inverter sat at the far end of the channel, and its
       output put 2.8 fF on mm_d. Each step kicked the dummy output by 6.5 percent of the active
       step, and the calibration kept a code about 1 dB low in gain.
     - Serious
     - Fixed in the layout. The inverter sits beside the injector switches.
     - Row dummy_kick of the drawn core, at most 0.5 percent.
   * - N1
     - With preset and autozero both open, operating points of the whole front end failed at
       random codes (5 of 32 in the array bench at fast_hot), because the pseudo-resistors give
       pivots near 1e-15 S and gmin stepping took steps of 10.
     - Moderate
     - Pivot tolerance of 1e-20 and gmin steps of 3. Both leave the solution where it is.
     - Every small-signal bench at every corner.

Findings on the simulation of the drawn core
--------------------------------------------

These cases came up in a clean-clone run of commit a8cb928 and in ``make sim`` on that commit.
Each was then measured with the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The extracted fe_core holds 281 MOS instances, 200 of them follower fingers, and PSP is
       evaluated for each. A calibration run took about 17 minutes (77 s on the schematic core),
       and ``.ci/run`` took 2211 s on 8 cores, which scales to about 2.5 hours on 2 cores.
     - Serious
     - Fixed. The front-end benches simulate fe_core with the parallel fingers of each device
       merged to its total width, finger count and junctions, never to m, and with every
       extracted capacitor kept (25 MOS instances). A calibration run takes about two minutes.
       ``signoff/fe_core.toml`` keeps Magic's full netlist.
     - Every bench of ``signoff/micpreamp.toml`` through the cell's extracted netlist; the side
       by side figures in the failure note on the run time of the drawn follower core; the unit
       tests of the merge script.
   * - D2
     - Calibration runs stopped 1 ns after a logic edge, each after a "XSPICE time is behind
       vtime" message. The clock exists only on the digital side, so ngspice learnt of an edge
       only after it had stepped across it, and d_cosim cannot step back. Counted on the merged
       core, 4 of 35 runs stopped at an edge.
     - Serious
     - Fixed. Pulse sources in the calibration bench put breakpoints on each clock edge of the
       search at which an output of the logic changes, and 1 to 3 ns after it. Counted again, 0 of
       35 runs stop at an edge and one run prints a rollback that does not stop it. Breakpoints
       on every rising edge did as well and cost about a quarter more run time.
     - ``make edge-stops``; rows gain_calibrated, gain_calibrated_mismatch,
       gain_calibrated_sound and offset_after_sound.
   * - D3
     - Mismatch sample 1 stops at 75.76 us, during the avdd ramp, with every lever. The n-side
       autozero loop of the PGA closes there as avdd rises past the NMOS switch's reach.
     - Moderate
     - Not fixed. Debug builds of the kit's compiled models printed no non-finite current,
       charge or checked derivative in the stopping run, and the deck finishes with the KLU
       solver or a shorter maximum step, so the NaN arises in ngspice's solution. Listed as a
       tool limit.
     - Row gain_calibrated_mismatch (open, tool).
   * - D4
     - The small-signal benches took the DC of mm from rshunt, 474 mV below vb_in at typical on
       the full netlist. There the pseudo-resistor pair carries almost no current, so its noise
       in the noise bench could be off, by up to about 1 uV and 0.1 dB of snr at fast_hot.
     - Moderate
     - Fixed. A noisy=0 bench resistor of 1 TOhm holds mm and mm_d at vb_in, and nodesets at
       the levels that preset and autozero leave start the operating point of the floating
       nodes. The resistor alone moved a failure of that operating point between decks at
       slow_cold. mm now sits 6 to 8 mV below vb_in, and the pseudo-resistor share at fast_hot
       is 0.99 uV against 1.08 uV on rshunt's DC.
     - Figures mm_offset_mv, mm_d_offset_mv and noise_pseudo_r_uv of the noise bench; boost,
       noise, response and follower benches at every corner.
   * - D5
     - ``make sim`` ran the two sound cases besides the silent calibration, printed nothing for 23
       minutes, and ended in make's error because the +10 Pa run stopped at a logic edge.
     - Moderate
     - Fixed. ``make sim`` runs the silent calibration alone on the merged core and ends in under
       three minutes with exit 0 when its rows are met.
     - ``make sim``.
   * - D6
     - ``.ci/run`` took 1205 to 1432 s on 8 cores with the merged core, above the 15 minutes of
       the budget. The 24 calibration runs held two thirds of the CPU time, a quarter of it in
       breakpoints on clock edges at which no output of the logic changes. Every operating point
       of the small-signal benches spent 1000 direct Newton iterations before gmin stepping
       found it, and fe_core's configuration ran after the front end's on an idle machine.
     - Moderate
     - Fixed. Breakpoints only on the logic's output edges, gmin stepping first in the array,
       stability, noise, response, boost and THD benches, shorter trial and THD transients, and
       the configurations run side by side. A 1 us calibration step and gmin stepping first in
       the path bench each gave a new stop and were undone.
     - ``.ci/run`` time in the README; ``make edge-stops``.

Findings on the model, the logic testbenches and the flow
--------------------------------------------------------

No change of the architecture was made with the Verilog-A model, the logic testbenches and the
flow, so no review by reading of one was held. The cases below came up while they were built, in
single runs of each bench through ``signoff sim``, in the clean-clone run named in the README and
in the model's runs with a loud 20 kHz tone (M6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The model reads about -97 dB of THD at 10 Pa, where the transistors read -76 to -77 dB
       with a second harmonic near -80 dB. The model's OTA compression and the core's
       capacitance slope of about -1 fF/V explain only the model's own figure.
     - Moderate
     - Not fixed, the source of the transistors' second harmonic was not found. The model's
       THD below 20 Pa is not a prediction, and its records say so.
     - Row thd_10pa on transistors; ``make model-records``.
   * - M2
     - A first cut of the model had a PGA unity-gain frequency of 2 MHz. Its output step was
       still rising at the strobe (0.99 V at code 16 against 1.08 V 11 us after injection),
       where the transistors settle to 0.26 percent.
     - Moderate
     - Fixed. The model bench fits the unity-gain frequency from the PGA's upper corner at
       each corner (23 MHz at typical), and the logic testbench reads the step where the
       comparator decides.
     - Rows model_agreement and logic_bench.
   * - M3
     - The core's input capacitance from the probe current (0.361 pF at typical) put a constant
       +0.023 dB into the model's gain. The node balance of mm against V_M gives 0.365 pF.
     - Minor
     - Fixed in the model bench, which uses the balance and prints both. The follower bench of
       fe_core uses the probe, so its input_capacitance row may read about 4 fF low. That row
       is missed either way and stays open.
     - Model bench figures; pending row of fe_core's input_capacitance.
   * - M4
     - The kit's KLayout deck reports 13 density rules on the routed mic_cal (AFil, GFil and
       the Metal1 to Metal5 density and fill rules). They apply to the whole die or to 800 um
       windows, and the 140 um block cannot meet them alone. The kit's filler adds nothing
       outside a seal ring.
     - Minor
     - Left to the chip's fill. The flow counts every other rule of the deck and names the
       density rules that it leaves out on every run.
     - Row route_violations.
   * - M5
     - The flow needs a timing for rst_n, which the SoC drives.
     - Minor
     - rst_n is taken as released by a register on clk and timed by the recovery and removal
       checks. A release that misses an edge delays the calibration by one cycle. The datasheet
       states it as an integration requirement.
     - Rows slack_slow and slack_fast.
   * - M6
     - The model's comparator followed its input for as long as strobe was high, so it decided
       2 us later than the StrongARM latch. With a 10 Pa tone at 20 kHz it ended at code 27 where
       the transistors ended at 26.
     - Moderate
     - The model samples its input while strobe is low and holds it from the rising edge. The
       logic testbench reads each trial's step at that edge, and its threshold run strobes every
       40 ns.
     - Row logic_bench, and the transistor runs in the failure note on calibration with a loud
       20 kHz tone.

Review by reading of the search timing
--------------------------------------

The change for S1 (strobe 2 us after a doubled step) was reviewed by reading, with concrete cases
worked by hand and single runs on copies of the generated decks. The cases that showed no fault
were the settling of the PGA and the comparator preamp at slow_cold (settled to 0.01 percent
1.3 us after the step, the preamp out of saturation 0.6 us after it), the output swing of the
largest step that a search tries (plus or minus 0.70 V a side at 3.6 V), the injector switches at
slow_cold (3.5 kOhm, 0.3 ns), the threshold path (no junction forward-biased), the logic's timing
(cmp held from the strobe until the next autozero), and the ladder (250 units, V_th/dV_inj
unchanged).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - With the 10 Pa tone inverted, the calibration at slow_cold, cpar 1.0, ended at code 25 and
       -0.508 dB. The row ran one tone phase only, whose slope at every decision happened to
       cancel part of the trim's low offset (T3).
     - Serious
     - The threshold is raised (T3), and the sound rows run the tone in both polarities.
     - Rows gain_calibrated_sound and offset_after_sound at sound of 10 and -10.
   * - T2
     - A 10 Pa tone at 20 kHz moves V_M by up to 37.5 mV in the 3 us window, 38 percent of the
       step. At typical, code 16, the output at the strobe fell from 1.11 V to 0.72 V against
       V_th of 0.98 V, so the trim can end 0.9 dB or more off.
     - Moderate
     - Open after three attempts on the model: a majority of 3 or of 9 trials a bit and the mean
       of 4 searches (failure note on calibration with a loud 20 kHz tone). None holds 0.5 dB
       at every phase from 19 to 21 kHz within the time that the search may take, so the logic
       is unchanged. The integrator must keep loud high-frequency sound away at power-up, about
       0.5 Pa at 20 kHz for the same error as 10 Pa at 1 kHz.
     - Open item sound_20khz in ``signoff/pending``, and ``make sound-sweep``.
   * - T3
     - The silent calibration at slow_cold kept the right code but gave -0.345 dB against the
       -0.03 dB that the threshold predicts. The side wall of the injection capacitor (1.1 fF,
       which does not scale with the cap corner) and the extracted wire from inj_bot to mm
       (0.9 fF) make C_inj about 2.6 percent larger than its area term.
     - Moderate
     - V_th raised from 74 to 76 of the ladder's 250 units, 0.23 dB.
     - Rows gain_calibrated and gain_calibrated_mismatch.
   * - T4
     - The S1 row of this table still read open after the change.
     - Minor
     - Updated.
     - This table.

Review by reading of the offset servo
-------------------------------------

The first fading servo for S2 (sensing dividers, a PMOS pair into the virtual grounds and a
tail current that falls as 1/t after cal_done) was reviewed by reading before it could land,
with concrete cases worked by hand and single runs of the settle, response and noise benches on
copies. The cases that showed no fault were the settle bench without mismatch (-10 and -14 mV at
slow_cold and fast_hot), the level of the kick (f at 0.89 to 1.02 V), the OTA and its CMFB during
the kick (cmy moved 12 mV at most), the headroom of every servo device 29 ms into the fade, the
1/t law (33 to 42 mV of f per e-fold of time), the servo held off during a new search, and the
ports of the added up-shifter. The servo was not landed, so none of these cases has a row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - With cal_done tied high and autozero open, the divider gates have no DC path. At fast_hot
       they sat at 0.45 V, the pair turned fully on and tied vgp to vgn, and the low corner read
       192 Hz at code 0 (1.2 Hz without the servo) and the SNR 9 dBA. At slow_cold the operating
       point failed.
     - Serious
     - The third attempt senses the outputs directly. Not landed (V3).
     - Response and noise benches at code 0, fast_hot and slow_cold.
   * - V2
     - Three mismatch samples of the settle bench at typical, +10 Pa, gave +9.6, -98.5 and
       +65.4 mV. The servo drives the output to its input offset over the dividers' gain of 0.18.
     - Serious
     - Larger devices and a sensing gain near one. Not landed.
     - Settle bench with three samples.
   * - V3
     - Once faded, the servo never switches off. At fast_hot its devices put 0.38 pA of
       common-mode current into each virtual ground, which sat 124 mV above the outputs
       (41 mV below them without the servo). With the outputs sensed directly, the leakage left
       a 16.2 Hz high-pass and 58.3 dBA of SNR at fast_hot.
     - Serious
     - A switch that opens the servo once it has faded. Not built.
     - Noise and response benches at fast_hot.
   * - V4
     - The calibration runs stopped more often. Of 24 calibration runs, 11 stopped with
       "timestep too small", all four sound runs among them (3 of 24 before).
     - Serious
     - Not found. The stop in mismatch sample 2 went away with the servo removed, and also with
       the maximum step of 0.5 us restored, so both changes move the edge stops.
     - ``signoff run signoff/micpreamp.toml --only spec`` on the attempt.
   * - V5
     - After a reset pulsed once calibration has ended, f starts the next fade from -0.45 V at
       slow_cold, and the sink current 0.5 ms after the kick is 4.8 times lower, equal to a
       start 1.9 ms late. The full deck of that case stopped at 7.3 ms.
     - Moderate
     - Reset f to vss while cal_done is low. Not built.
     - Decks of the fade generator with a reset.

Findings of the clean-clone run of c4495b9
------------------------------------------

These three cases were read from a clean-clone run of commit c4495b9 and from decks made from its
benches. No row covered them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - A ripple on avdd reached the differential output at -20.2 to -20.6 dB at 217 Hz, 1 kHz
       and 10 kHz at every corner, 1 Pa referred to the sensor for each volt, so a 100 mVpp
       ripple at 217 Hz stood 34 dB above the front end's own noise.
     - Serious
     - Fixed by the supply revision (P1, P6): injector parked on vss, cascoded follower sources,
       vb_in filtered inside the core (vbf), gate capacitors on pbias and a core layout split
       into a quiet half and a half that follows avdd.
     - Rows supply_rejection and supply_rejection_mismatch (limit -54 dB); failure note on the
       supply rejection of the front end.
   * - W2
     - With a 10 Pa, 1 kHz tone at power-up, the offset left after calibration followed the
       tone's phase at the last autozero: -83 to +83 mV in the calibration bench, 671 to 674 mV
       with a 2 MHz clock and 978 to 999 mV with a 0.5 MHz clock. The release of preset stored
       the sound on mm too, and it came back as a bump of about 90 mV 0.6 s after cal_done.
     - Serious
     - Not fixed. Three settle modes were built and taken out again (P3 to P8), so the row stays
       open with its attempts.
     - Row offset_after_sound (open, with out_of_reach); failure notes on the output offset stored
       by the last autozero and on the settle mode.
   * - W3
     - The THD bench's code-0 run gave -0.21 V and -0.40 V of differential DC and -29.2 dB of
       THD at 20 Pa-equivalent swing at slow_cold.
     - Moderate
     - The bench, not the circuit (P2).
     - Figure thd_code0_db of the THD bench.

Review of the supply-rejection and settle revision
--------------------------------------------------

The revision for supply rejection and loud power-ups was reviewed by reading before it was built,
with concrete cases worked by hand (design review of the architecture, cases P1 to P8). The
table gives what was built for each case and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - vb_in (0.32 avdd) reaches mm and mm_d through their pseudo-resistors, and mm's effective
       capacitance is seven times below mm_d's: 1.3 mV a volt at the output at fast_hot and
       217 Hz with 1.5 TOhm. A bench that holds mm through 1 TOhm to vb_in adds 2 mV a volt.
     - Serious
     - Fixed. The sensing pseudo-resistors and the preset switches return to vbf, which a
       pseudo-resistor pair and 2 pF filter from vb_in and a switch bypasses while preset is high.
       The supply bench holds mm and mm_d through noiseless 1 TOhm to a DC source of their own.
     - Rows supply_rejection at every corner and supply_rejection_mismatch at typical and
       fast_hot.
   * - P2
     - The THD bench's code-0 ``alter`` of the tone gave three coefficients, so the tone started
       at t = 0 and the autozero released at 30 us stored -0.19 of its peak.
     - Serious
     - Fixed in the bench, which gives every coefficient again. The PGA is unchanged. The
       code-0 output now holds 0.04 mV of DC at 20 Pa at slow_cold, and thd_code0_db reads -83.7
       to -84.1 dB at 10 Pa and -40.1 to -46.8 dB at 20 Pa over the corners (``signoff sim
       signoff/micpreamp.toml thd --corner C --at pa=10,20`` on the tree of 2f89618).
     - Figure thd_code0_db of the THD bench at every corner.
   * - P3
     - The release of preset stores the sound on mm, up to 68 mV, which returns through the PGA's
       high-pass as a bump of about 91 mV some 0.64 s after cal_done.
     - Serious
     - Tried with a settle section from mm (and a matched one from mm_d), faded by the PGA's
       timer. Not in the product (W2).
     - Row offset_after_sound, open.
   * - P4
     - The offset budget had no mismatch. An earlier servo drove the output to its own offset
       over its sensing gain (+9.6, -98.5 and +65.4 mV in three samples).
     - Serious
     - The settle sections tried had no sensing gain. Not in the product (W2).
     - Row offset_after_sound, open.
   * - P5
     - Nothing covered the end of the settle mode. An end time constant of 6 ms is a 26.5 Hz
       high-pass, above the 25 Hz row.
     - Moderate
     - No settle mode is in the product. The attempt's end state failed its operating point at
       slow_cold (Q2).
     - Rows snr, low_corner and the feedback rows, unchanged.
   * - P6
     - vcm moves 0.5 V a volt while vg moves about 0.05 V, so mismatch across the feedback
       units and pseudo-resistors turns the ripple into a differential output.
     - Moderate
     - vcm was left unfiltered, because its mismatch part measured 0.34 mV a volt (sigma) over
       the samples at typical, inside its 1 mV budget. This departs from the revision (Q4).
     - Row supply_rejection_mismatch at typical and fast_hot; slow_cold sample 1 is open.
   * - P7
     - A recalibration by rst_n during the mode found a feedback of low resistance, 0.75 dB of
       error.
     - Moderate
     - No settle mode is in the product, so a recalibration always finds the feedback at its
       normal resistance. The logic testbench keeps a reset during the model's mode.
     - Row logic_bench.
   * - P8
     - 30 ms more of a calibration transient costs about 430 s, and 16 such runs about 18
       minutes of CI on 8 cores.
     - Moderate
     - The long record runs on the model (``make settle-record``). The transistor checks of the
       attempts ran 35 ms past cal_done outside CI.
     - Failure note on the settle mode.

Review by reading of the settle mode
------------------------------------

The settle mode as merged with the supply revision was reviewed by reading, with operating-point
decks of the noise bench at the three corners and checks of the planted faults' patches, before
it would land. It did not land. The cases that showed no fault were the power-up order, a
recalibration during and long after the mode, the end of the mode at all three corners, the
ripple paths of the end state, the switches' headroom at 10 Pa and the disarmed gain runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - The planted fault of the reversed code did not apply, because its context named fe_core's
       ports without run_l.
     - Serious
     - The mode was taken out, and the patch applies to the product again.
     - The fault in CI.
   * - Q2
     - The noise bench's end state of the mode (settle = 1) found no operating point at slow_cold
       after preset and autozero opened. A reduced deck traced it to the sensing sections' PMOS
       holds gated by run_h. NMOS holds gave the point but not the supply rejection.
     - Serious
     - Not fixed. The mode was taken out.
     - Failure note on the settle mode.
   * - Q3
     - The supply rows judged only the state before calibration, not the end state of the mode.
     - Moderate
     - Not needed without a mode.
     - Row supply_rejection.
   * - Q4
     - vcm is unfiltered, where the revision asks for it to be still in band.
     - Moderate
     - Left as built, because its mismatch part is 0.34 mV a volt (sigma), inside its share.
       Recorded as a departure from the revision.
     - Row supply_rejection_mismatch.
   * - Q5
     - The sections' own wells on high-impedance nodes carried no well diode (case D4).
     - Moderate
     - Not needed without a mode. Case D4 stands for the drawing of the PGA.
     - Failure note on the settle mode.
   * - Q6
     - The end detector's figures in the mode's note were off, and the forced end state of 0.5 pA
       sat within 1 percent of the detector's trip at typical.
     - Minor
     - Not needed without a mode.
     - Failure note on the settle mode.
