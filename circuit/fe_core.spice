* Bootstrapped follower front end

.subckt fe_core avdd vss mm sub guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe settle_n run_h run_l

* Bias replica for the follower current sources
* The leg carries 2 uA through fifteen series units, so the active source mirrors 30 times that and the dummy source 15 times at equal drop.
XMbias bd bd sdeg_bias avdd sg13_hv_pmos w=20u l=4u ng=1 ; 1/30 of XMsrc, gm/ID 10
XRb1 avdd rb1 avdd rppd w=1u l=90u ; 23.4 kOhm unit, 0.7 V across the leg
XRb2 rb1 rb2 avdd rppd w=1u l=90u
XRb3 rb2 rb3 avdd rppd w=1u l=90u
XRb4 rb3 rb4 avdd rppd w=1u l=90u
XRb5 rb4 rb5 avdd rppd w=1u l=90u
XRb6 rb5 rb6 avdd rppd w=1u l=90u
XRb7 rb6 rb7 avdd rppd w=1u l=90u
XRb8 rb7 rb8 avdd rppd w=1u l=90u
XRb9 rb8 rb9 avdd rppd w=1u l=90u
XRb10 rb9 rb10 avdd rppd w=1u l=90u
XRb11 rb10 rb11 avdd rppd w=1u l=90u
XRb12 rb11 rb12 avdd rppd w=1u l=90u
XRb13 rb12 rb13 avdd rppd w=1u l=90u
XRb14 rb13 rb14 avdd rppd w=1u l=90u
XRb15 rb14 sdeg_bias avdd rppd w=1u l=90u

* Bias the filter element
* XMbr carries the leg current with its drain one rppd drop above its gate. XMbf shares that gate, so
* it sees the replica's VSG less 0.4 V, and its resistance follows the replica instead of the threshold.
XMbr bd ib_fe br bd sg13_hv_pmos w=300u l=10u ; moderate inversion at 2 uA, same L as XMbf
XRbr br ib_fe avdd rppd w=0.5u l=390u ; 200 kOhm, 0.4 V sets XMbf from 10 GOhm (fast_hot) to 0.3 TOhm (slow_cold)

* Filter the source bias
* Bootstrapping raises the active source's noise with the signal, so the mirror noise is filtered far below the band.
* XMbf carries only leakage, so pbias stays within a few mV of bd at every corner.
* The preset switch charges the filter at power-up.
XMbf pbias br bd bd sg13_hv_pmos w=0.3u l=10u ; 1/1000 of the replica's W/L
XMbfs pbias preset_h bd vss sg13_hv_nmos w=1u l=0.45u ; bypass while preset is high
* Gate capacitors hold pbias to avdd in band. A MIM plate over the substrate took pbias 0.1
* percent off avdd per 5 pF, even over a well, and bootstrapping multiplies the sources' ripple.
XMcf1 avdd pbias avdd avdd sg13_hv_pmos w=288u l=20u ng=8 ; about 17 pF of inverted gate, 36 um fingers keep every p+ within 20 um of a well tie
XMcf2 avdd pbias avdd avdd sg13_hv_pmos w=288u l=20u ng=8 ; matches XMcf1

* Active follower
* Every terminal of XMsrc follows avdd, so the follower's current does not move with the supply.
* Without the cascode, its Cgd to sub took pbias 1.2 percent off avdd, and bootstrapping multiplied
* the follower's shift about four times. The cascode sits in a well on its source, and its gate on
* bd keeps its own Cgd to sub off the filtered pbias.
* The bulk is tied to the source, so gate-bulk and gate-source charge both move with the signal.
XMsf vss mm sub sub sg13_hv_pmos w=1600u l=0.75u ng=80 ; Cp,in 0.33 pF drawn for 0.03 dB of SNR against 2000u, 20 um fingers keep every p+ within 20 um of a well tie
XMsrc csrc pbias sdeg avdd sg13_hv_pmos w=600u l=4u ng=30 ; 60 uA, gm/ID 10
XRdeg avdd sdeg avdd rppd w=4u l=180u ; 11.7 kOhm, 0.7 V, wide for low flicker noise
XMcas sub bd csrc csrc sg13_hv_pmos w=300u l=1u ng=15 ; weak inversion, its VSG below XMsrc's leaves 0.40 V on XMsrc and 0.21 V on itself at slow_cold

* Dummy follower
XMsfd vss mm_d sf_d sf_d sg13_hv_pmos w=1600u l=0.75u ng=80 ; matches the active follower
XMsrcd csrcd pbias sdegd avdd sg13_hv_pmos w=300u l=4u ng=15 ; 30 uA, half of XMsrc to save supply current
XRdegd avdd sdegd avdd rppd w=2u l=180u ; 23.4 kOhm, 0.7 V
XMcasd sf_d bd csrcd csrcd sg13_hv_pmos w=150u l=1u ng=8 ; half of XMcas

* Filter the sensing-node bias
* vb_in follows avdd, and through the pseudo-resistors' middle nodes and wires it moved mm by about
* 2 mV a volt, which bootstrapping multiplies. The pair is 67 times wider than the sensing pair, so
* the operating point's rshunt moves vbf by 1 mV at fast_hot and 35 mV at typical. At slow_cold the
* pair conducts less than rshunt, and vbf sits 0.27 V low in the small-signal benches. The preset
* switch charges the filter at power-up, as it does pbias.
XMvfa pvf pvf vb_in vb_in sg13_hv_pmos w=2u l=1u ; pseudo-resistor pair, W/L 67 times the sensing pair's
XMvfb pvf pvf vbf vbf sg13_hv_pmos w=2u l=1u
XMvfs vbf preset_h vb_in vss sg13_hv_nmos w=0.3u l=0.45u ; bypass while preset is high, minimum size for little charge
* Bypass the filter while the settle mode runs too
* The settle sections drain the sound that preset stored on mm into vbf, up to 0.1 pC, which would
* move vbf's 2 pF by 50 mV and return to mm through its pseudo-resistor after the mode.
XMvfr vbf run_h vb_in vss sg13_hv_nmos w=0.3u l=0.45u ; matches XMvfs
XCvbf vss vbf cap_cmim w=36.5u l=36.5u ; 2 pF, holds the charge of the preset switches to about 1 mV

* Sensing-node pseudo-resistors
* Each well is tied to its own source. Wells on sub were tried and left mm floating, because the reverse body bias shuts the pair off for any DC offset.
XMpra prm prm mm mm sg13_hv_pmos w=0.3u l=10u ; about 1.5 TOhm at fast_hot
XMprb prm prm vbf vbf sg13_hv_pmos w=0.3u l=10u
XMprda prd prd mm_d mm_d sg13_hv_pmos w=0.3u l=10u ; dummy copy
XMprdb prd prd vbf vbf sg13_hv_pmos w=0.3u l=10u

* Guard pseudo-resistor
XMpga prg prg sub sub sg13_hv_pmos w=0.3u l=10u ; holds guard at the sub level, invisible in band
XMpgb prg prg guard guard sg13_hv_pmos w=0.3u l=10u

* Preset switches
XMpsm mm preset_h vbf vss sg13_hv_nmos w=0.3u l=0.45u ; minimum size, junction on mm below 1 fF
XMpsd mm_d preset_h vbf vss sg13_hv_nmos w=0.3u l=0.45u
XMpsg guard preset_h sub vss sg13_hv_nmos w=1u l=0.45u ; guard carries 4 pF, wider for settling

* Dummy node capacitance
* mm_d is not bootstrapped, so the dummy's gate charge and pseudo-resistor noise divide against this capacitor.
* Every cap_cmim has its MINUS plate on the high-impedance node, because the model's series resistor on PLUS makes the operating point ill-conditioned there.
XCmd1 vss mm_d cap_cmim w=57.7u l=57.7u ; 10 pF in two, 15 pF gained only 0.04 dB
XCmd2 vss mm_d cap_cmim w=57.7u l=57.7u ; a MIM device may not exceed 5625 um2

* Test-charge injector
* The inverter is slow on purpose, like the up-shifters' outputs. Its first cut switched inj_n in
* a fraction of a nanosecond, and a calibration transient stopped at that edge.
XMinv inj_n inj_h vss vss sg13_hv_nmos w=0.4u l=2u ; long L, edges of a few ns
XMinvp inj_n inj_h avdd avdd sg13_hv_pmos w=0.8u l=2u ; twice N
XCinj inj_bot mm cap_cmim w=7.07u l=7.07u ; 75 fF
XMinjh inj_bot inj_h inj_hi vss sg13_hv_nmos w=1u l=0.45u ; 75 fF settles in ns
XMinjl inj_bot inj_n inj_lo vss sg13_hv_nmos w=1u l=0.45u

* Dummy injector, parked on inj_lo
XCinjd injd_bot mm_d cap_cmim w=7.07u l=7.07u ; matches the active injector
XMinjdh injd_bot vss inj_hi vss sg13_hv_nmos w=1u l=0.45u ; always off, matches parasitics
XMinjdl injd_bot avdd inj_lo vss sg13_hv_nmos w=1u l=0.45u ; always on

* Settle element
* One section of the PGA's settle element from each sensing node to vbf clears the charge that
* the release of preset stores on mm. The section on mm_d matches it, so the offset of about Ut/40
* that a section leaves on its node appears on both sides of the path.
XMsms mm run_h settle_end vss sg13_hv_nmos w=0.3u l=0.45u ; minimum, junction on mm below 1 fF
XMsma settle_end settle_gate settle_common settle_common sg13_hv_pmos w=2u l=4u ; 40 times XMsmd
XMsmb vbf settle_gate settle_common settle_common sg13_hv_pmos w=2u l=4u ; matches XMsma
XMsmd settle_gate settle_gate settle_common settle_common sg13_hv_pmos w=0.3u l=24u ; reference of the pair
XMsmk settle_gate settle_n vss vss sg13_hv_nmos w=0.3u l=40u ; 1/100 of the timer's NMOS diode at ten times the timer current, about 2 ms on mm at the start
* Hold each section on vbf between modes
* The hold's gate run_l follows avdd, so its track runs at the far edge of the channel. A PMOS hold
* gated by run_h was tried, and at slow_cold its gate drive of about 0.7 V left the sections'
* common nodes so weakly held that the operating point of the small-signal benches failed.
XMsmh settle_common run_l vbf vss sg13_hv_nmos w=0.3u l=2u ; bias from vbf between modes
XMsds mm_d run_h settle_end_d vss sg13_hv_nmos w=0.3u l=0.45u ; matches XMsms
XMsda settle_end_d settle_gate_d settle_common_d settle_common_d sg13_hv_pmos w=2u l=4u ; matches XMsma
XMsdb vbf settle_gate_d settle_common_d settle_common_d sg13_hv_pmos w=2u l=4u ; matches XMsma
XMsdd settle_gate_d settle_gate_d settle_common_d settle_common_d sg13_hv_pmos w=0.3u l=24u ; matches XMsmd
XMsdk settle_gate_d settle_n vss vss sg13_hv_nmos w=0.3u l=40u ; matches XMsmk
XMsdh settle_common_d run_l vbf vss sg13_hv_nmos w=0.3u l=2u ; matches XMsmh

.ends fe_core
