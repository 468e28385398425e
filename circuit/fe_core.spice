* Bootstrapped follower front end

.subckt fe_core avdd vss mm sub guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe

* Bias replica for the follower current sources
* The bias leg carries 2 uA through fifteen series copies of the follower's degeneration unit, so each follower source mirrors 15 times that at equal drop.
XMbias ib_fe ib_fe sdeg_bias avdd sg13_hv_pmos w=20u l=4u ng=1 ; 1/15 of a source device, gm/ID 10
XRb1 avdd rb1 avdd rppd w=1u l=64u ; 16.7 kOhm unit
XRb2 rb1 rb2 avdd rppd w=1u l=64u
XRb3 rb2 rb3 avdd rppd w=1u l=64u
XRb4 rb3 rb4 avdd rppd w=1u l=64u
XRb5 rb4 rb5 avdd rppd w=1u l=64u
XRb6 rb5 rb6 avdd rppd w=1u l=64u
XRb7 rb6 rb7 avdd rppd w=1u l=64u
XRb8 rb7 rb8 avdd rppd w=1u l=64u
XRb9 rb8 rb9 avdd rppd w=1u l=64u
XRb10 rb9 rb10 avdd rppd w=1u l=64u
XRb11 rb10 rb11 avdd rppd w=1u l=64u
XRb12 rb11 rb12 avdd rppd w=1u l=64u
XRb13 rb12 rb13 avdd rppd w=1u l=64u
XRb14 rb13 rb14 avdd rppd w=1u l=64u
XRb15 rb14 sdeg_bias avdd rppd w=1u l=64u

* Filter the source bias
* Bootstrapping raises the active source's noise by the same factor as the follower's, so the mirror noise is filtered far below the band.
* The preset switch charges the filter at power-up, because the pseudo-resistor alone would take seconds.
XMbfa bfm bfm ib_fe ib_fe sg13_hv_pmos w=0.3u l=10u ; TOhm pair, same as the sensing node
XMbfb bfm bfm pbias pbias sg13_hv_pmos w=0.3u l=10u
XMbfs pbias preset_h ib_fe vss sg13_hv_nmos w=1u l=0.45u ; bypass while preset is high
XCbf avdd pbias cap_cmim w=36.5u l=36.5u ; 2 pF, corner far below 1 Hz

* Active follower
* The bulk is tied to the source, so gate-bulk and gate-source charge both move with the signal.
XMsf vss mm sub sub sg13_hv_pmos w=1000u l=1u ng=50 ; gm/ID 21 at 30 uA (gmid.py), L=1u had the lowest A-weighted noise of 0.5u to 4u
XMsrc sub pbias sdeg avdd sg13_hv_pmos w=300u l=4u ng=15 ; gm/ID 10 at 30 uA (gmid.py)
XRdeg avdd sdeg avdd rppd w=1u l=64u ; 0.5 V drop keeps the source's own noise 6x down

* Dummy follower
XMsfd vss mm_d sf_d sf_d sg13_hv_pmos w=1000u l=1u ng=50 ; matches the active follower
XMsrcd sf_d pbias sdegd avdd sg13_hv_pmos w=300u l=4u ng=15 ; matches the active source
XRdegd avdd sdegd avdd rppd w=1u l=64u

* Sensing-node pseudo-resistors
* Each well is tied to its own source. Wells on sub were tried and left mm floating, because the reverse body bias shuts the pair off for any DC offset.
XMpra prm prm mm mm sg13_hv_pmos w=0.3u l=10u ; about 1.5 TOhm at fast_hot
XMprb prm prm vb_in vb_in sg13_hv_pmos w=0.3u l=10u
XMprda prd prd mm_d mm_d sg13_hv_pmos w=0.3u l=10u ; dummy copy
XMprdb prd prd vb_in vb_in sg13_hv_pmos w=0.3u l=10u

* Guard pseudo-resistor
XMpga prg prg sub sub sg13_hv_pmos w=0.3u l=10u ; holds guard at the sub level, invisible in band
XMpgb prg prg guard guard sg13_hv_pmos w=0.3u l=10u

* Preset switches
XMpsm mm preset_h vb_in vss sg13_hv_nmos w=0.3u l=0.45u ; minimum size, junction on mm below 1 fF
XMpsd mm_d preset_h vb_in vss sg13_hv_nmos w=0.3u l=0.45u
XMpsg guard preset_h sub vss sg13_hv_nmos w=1u l=0.45u ; guard carries 4 pF, wider for settling

* Dummy node capacitance
* mm_d is not bootstrapped, so 3 pF keeps its pseudo-resistor noise low.
* Every cap_cmim has its MINUS plate on the high-impedance node, because the model's series resistor on PLUS makes the operating point ill-conditioned there.
XCmd vss mm_d cap_cmim w=44.7u l=44.7u ; 3.0 pF

* Test-charge injector
XMinv inj_n inj_h vss vss sg13_hv_nmos w=0.5u l=0.45u
XMinvp inj_n inj_h avdd avdd sg13_hv_pmos w=1u l=0.45u
XCinj inj_bot mm cap_cmim w=7.07u l=7.07u ; 75 fF
XMinjh inj_bot inj_h inj_hi vss sg13_hv_nmos w=1u l=0.45u ; 75 fF settles in ns
XMinjl inj_bot inj_n inj_lo vss sg13_hv_nmos w=1u l=0.45u

* Dummy injector, parked on inj_lo
XCinjd injd_bot mm_d cap_cmim w=7.07u l=7.07u ; matches the active injector
XMinjdh injd_bot vss inj_hi vss sg13_hv_nmos w=1u l=0.45u ; always off, matches parasitics
XMinjdl injd_bot avdd inj_lo vss sg13_hv_nmos w=1u l=0.45u ; always on

.ends fe_core
