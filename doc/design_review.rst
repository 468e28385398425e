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
       up-shifters hold preset and az high, inj and strobe low while dvdd is absent. No
       power-good detector, because the SoC's power-on reset owns this.
     - Calibration bench (avdd, then dvdd, then rst_n). The dvdd-first crossing is not run yet.
   * - R7
     - A polarisation source that ramps with avdd through 10 MOhm and 100 pF drifts by 112 mV of
       V_M equivalent in each settling window, against a 49.5 mV injected step.
     - Serious
     - Polarisation settled before rst_n rises, stated as an integration requirement. The bench
       starts with bp settled.
     - Calibration bench. The run with a ramping polarisation is not made yet.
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

Two more cases were raised by reading the plan and the specification. Both hold for the design
as built, as the runs in the last column show, and both are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A 10 Pa, 1 kHz tone during power-up moves V_M by up to 7.5 mV between autozero release and
       strobe, 15 percent of the 49.5 mV injected step. The slope keeps its sign over the 160 us
       search, so the code settles about 1.2 dB low or 1.4 dB high and is held until the next
       power-up.
     - Serious
     - Open. A strobe a few microseconds after the step, with several searches averaged over at
       least 50 ms, is the proposed fix. The PGA settles too slowly for an early strobe in its
       first cut.
     - Row gain_calibrated_sound (project row, typical): +1.37 dB with code 14 against 20 in
       silence, missed and listed.
   * - S2
     - The last autozero stores the instantaneous sound on Cin. At slow_cold the feedback
       pseudo-resistor holds that offset for minutes, which takes the headroom needed at 10 Pa.
     - Serious
     - Open. Bypassing each feedback pseudo-resistor with about 10 GOhm for 100 ms before
       cal_done is the proposed fix.
     - Figure offset_mv of the calibration bench. The calibration run with 10 Pa present gave +96 mV of
       output offset at typical (row gain_calibrated_sound in ``signoff run
       signoff/micpreamp.toml``). The slow_cold run is not made.
