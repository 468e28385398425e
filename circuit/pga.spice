* Programmable gain amplifier

.subckt pga avdd vss inp inn outp outn drvp drvn vcm code_h4 code_h3 code_h2 code_h1 code_h0 az_h ib_ota
+ preset_h done_h settle_n run_h run_l

* OTA with its bias and CMFB
* The OTA drives drvp and drvn, which the top level ties to outp and outn. A testbench can open
* that tie to probe both loops with everything that the outputs drive in place.
XA avdd vss vgp vgn drvp drvn outp outn vcm ib_ota pga_ota

* Settle mode timer, which also drives the follower core's settle element
Xsettle avdd vss ib_ota preset_h done_h settle_n run_h run_l settle_timer

* Input capacitors
* MINUS faces the virtual ground here and in the array. The 55 mOhm series resistor on PLUS leaves rounding currents that float a TOhm node in the operating point.
XCinp inp vgp cap_cmim w=73u l=73u ; 8.0 pF, 510 units for a gain of 15 at code 16
XCinn inn vgn cap_cmim w=73u l=73u ; 8.0 pF, matches XCinp

* Code inverters
XMi4n code_l4 code_h4 vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum, drives switch gates only
XMi4p code_l4 code_h4 avdd avdd sg13_hv_pmos w=1u l=0.45u ; twice the NMOS for a balanced edge
XMi3n code_l3 code_h3 vss vss sg13_hv_nmos w=0.5u l=0.45u ; matches XMi4n
XMi3p code_l3 code_h3 avdd avdd sg13_hv_pmos w=1u l=0.45u ; matches XMi4p
XMi2n code_l2 code_h2 vss vss sg13_hv_nmos w=0.5u l=0.45u ; matches XMi4n
XMi2p code_l2 code_h2 avdd avdd sg13_hv_pmos w=1u l=0.45u ; matches XMi4p
XMi1n code_l1 code_h1 vss vss sg13_hv_nmos w=0.5u l=0.45u ; matches XMi4n
XMi1p code_l1 code_h1 avdd avdd sg13_hv_pmos w=1u l=0.45u ; matches XMi4p
XMi0n code_l0 code_h0 vss vss sg13_hv_nmos w=0.5u l=0.45u ; matches XMi4n
XMi0p code_l0 code_h0 avdd avdd sg13_hv_pmos w=1u l=0.45u ; matches XMi4p

* Feedback networks
* vgp is the inverting input of outn, so its network returns from outn.
XFp vgp outn vcm code_h4 code_h3 code_h2 code_h1 code_h0 code_l4 code_l3 code_l2 code_l1 code_l0 az_h avdd vss
+ settle_n run_h run_l pga_feedback
XFn vgn outp vcm code_h4 code_h3 code_h2 code_h1 code_h0 code_l4 code_l3 code_l2 code_l1 code_l0 az_h avdd vss
+ settle_n run_h run_l pga_feedback

.ends pga

* Folded-cascode OTA with CMFB and bias
.subckt pga_ota avdd vss inp inn outp outn sensep sensen vcm ib_ota

* Bias reference
XMref ib_ota ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit, gm/ID 8 at 2 uA (gmid.py)

* NMOS bias reference
* Every NMOS diode sits on 192 kOhm, so its gate carries the same 0.38 V drop as the degenerated sinks.
XMbn ibn ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMbnd ibn ibn sbn vss sg13_hv_nmos w=7.1u l=8u ; XMsn at 2 uA, same current density
XRbn sbn vss vss rppd w=0.5u l=369u ; 192 kOhm, XRsn scaled by 23 uA over 2 uA

* NMOS cascode bias
XMbc vbnc ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMbcd vbnc vbnc sbc vss sg13_hv_nmos w=1.2u l=4u ; weak diode leaves about 0.27 V across the sink devices
XRbc sbc vss vss rppd w=0.5u l=369u ; matches XRbn

* PMOS cascode bias
XMbps vbpc ibn sbps vss sg13_hv_nmos w=7.1u l=8u ; 2 uA, matches XMbnd
XRbps sbps vss vss rppd w=0.5u l=369u ; matches XRbn
XMbpd vbpc vbpc avdd avdd sg13_hv_pmos w=1u l=4u ; weak diode sets about 0.3 V across the top sources

* Input pair
XMtail tail ib_ota avdd avdd sg13_hv_pmos w=230u l=4u ng=20 ; 20 units, 40 uA
XMinp foldn inp tail tail sg13_hv_pmos w=1200u l=1u ng=48 ; gm/ID 23 at 20 uA, width and length from a noise sweep against the gate load on the virtual ground
XMinn foldp inn tail tail sg13_hv_pmos w=1200u l=1u ng=48 ; matches XMinp

* Folding sinks
* The sources sit on 16.7 kOhm, so each sink adds about sqrt(4kT/R) instead of its own flicker noise.
XMsn foldn ibn sn vss sg13_hv_nmos w=64u l=8u ng=8 ; 17 uA, gm/ID 8, long L for flicker
XMsp foldp ibn sp vss sg13_hv_nmos w=64u l=8u ng=8 ; matches XMsn
XMsnc foldn cmy sn vss sg13_hv_nmos w=10u l=4u ; 6 uA on the common-mode loop, shorter than XMsn to limit the gate load on cmy
XMspc foldp cmy sp vss sg13_hv_nmos w=10u l=4u ; matches XMsnc
XRsn sn vss vss rppd w=1u l=64u ; 16.7 kOhm, 0.38 V at 23 uA, leaves 1.0 V output at slow_cold
XRsp sp vss vss rppd w=1u l=64u ; matches XRsn

* NMOS cascodes
XMcn outn vbnc foldn vss sg13_hv_nmos w=12.5u l=1u ; gm/ID 19 at 3 uA
XMcp outp vbnc foldp vss sg13_hv_nmos w=12.5u l=1u ; matches XMcn

* Top sources and PMOS cascodes
XMtn topn ib_ota avdd avdd sg13_hv_pmos w=17.25u l=4u ; 1.5 units, 3 uA, small to leave current for the input pair
XMtp topp ib_ota avdd avdd sg13_hv_pmos w=17.25u l=4u ; matches XMtn
XMpcn outn vbpc topn avdd sg13_hv_pmos w=22.5u l=1u ; gm/ID 15 at 3 uA
XMpcp outp vbpc topp avdd sg13_hv_pmos w=22.5u l=1u ; matches XMpcn

* Common-mode feedback, differential difference pairs
* The pairs run at gm/ID 5 to stay linear at 0.5 V per side. At 1 V per side they saturate, and the output common mode rises at the peaks.
XMta cta ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMtb ctb ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMapl cmx sensep cta cta sg13_hv_pmos w=2u l=4u ; gm/ID 5 at 1 uA (gmid.py), wide linear range
XMamn cmy vcm cta cta sg13_hv_pmos w=2u l=4u ; matches XMapl
XMbpl cmx sensen ctb ctb sg13_hv_pmos w=2u l=4u ; matches XMapl
XMbmn cmy vcm ctb ctb sg13_hv_pmos w=2u l=4u ; matches XMapl
XMcx cmx cmx scx vss sg13_hv_nmos w=4u l=4u ; dummy load, keeps the pairs symmetric
XRcx scx vss vss rppd w=0.5u l=369u ; matches XRcy
XMcy cmy cmy scy vss sg13_hv_nmos w=4u l=4u ; mirror master of XMsnc and XMspc at 2 uA
XRcy scy vss vss rppd w=0.5u l=369u ; lifts cmy by the sink degeneration drop

.ends pga_ota

* Feedback array, pseudo-resistor and autozero switch of one side
.subckt pga_feedback vg out vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b az avdd vss settle_n run_h run_l

* Fixed feedback, 18 units
XCf0 out vg cap_cmim w=3.18u l=3.18u ; 15.7 fF unit, square so every unit has the same edge share
XCf1 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf2 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf3 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf4 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf5 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf6 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf7 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf8 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf9 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf10 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf11 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf12 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf13 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf14 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf15 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf16 out vg cap_cmim w=3.18u l=3.18u ; unit
XCf17 out vg cap_cmim w=3.18u l=3.18u ; unit

* Switched units
* The plate on vg stays fixed. The other plate goes to out when the bit is set and to vcm when it is clear.
* Bit 0, 1 unit
XCb0_0 p0 vg cap_cmim w=3.18u l=3.18u ; unit
XMon0n p0 c0 out vss sg13_hv_nmos w=1u l=0.45u ; small, 16 units settle in under 10 ns
XMon0p p0 c0b out avdd sg13_hv_pmos w=1u l=0.45u ; same size as XMon0n
XMoff0n p0 c0b vcm vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMoff0p p0 c0 vcm avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p

* Bit 1, 2 units
XCb1_0 p1 vg cap_cmim w=3.18u l=3.18u ; unit
XCb1_1 p1 vg cap_cmim w=3.18u l=3.18u ; unit
XMon1n p1 c1 out vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMon1p p1 c1b out avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p
XMoff1n p1 c1b vcm vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMoff1p p1 c1 vcm avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p

* Bit 2, 4 units
XCb2_0 p2 vg cap_cmim w=3.18u l=3.18u ; unit
XCb2_1 p2 vg cap_cmim w=3.18u l=3.18u ; unit
XCb2_2 p2 vg cap_cmim w=3.18u l=3.18u ; unit
XCb2_3 p2 vg cap_cmim w=3.18u l=3.18u ; unit
XMon2n p2 c2 out vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMon2p p2 c2b out avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p
XMoff2n p2 c2b vcm vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMoff2p p2 c2 vcm avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p

* Bit 3, 8 units
XCb3_0 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_1 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_2 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_3 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_4 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_5 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_6 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XCb3_7 p3 vg cap_cmim w=3.18u l=3.18u ; unit
XMon3n p3 c3 out vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMon3p p3 c3b out avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p
XMoff3n p3 c3b vcm vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMoff3p p3 c3 vcm avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p

* Bit 4, 16 units
XCb4_0 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_1 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_2 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_3 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_4 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_5 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_6 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_7 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_8 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_9 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_10 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_11 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_12 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_13 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_14 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XCb4_15 p4 vg cap_cmim w=3.18u l=3.18u ; unit
XMon4n p4 c4 out vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMon4p p4 c4b out avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p
XMoff4n p4 c4b vcm vss sg13_hv_nmos w=1u l=0.45u ; matches XMon0n
XMoff4p p4 c4 vcm avdd sg13_hv_pmos w=1u l=0.45u ; matches XMon0p

* Pseudo-resistor
XR vg out pga_pseudo_r

* Settle element
XS vg out settle_n run_h run_l vcm avdd vss settle_element

* Autozero switch
* NMOS only, because a PMOS junction in an avdd well leaks about 0.4 pA into vg at fast_hot and lifts it 0.5 V through the pseudo-resistor.
XMazn out az vg vss sg13_hv_nmos w=4u l=0.45u ; 1.1 kOhm at slow_cold with vg at vcm

.ends pga_feedback

* Feedback pseudo-resistor, six back-to-back pairs
.subckt pga_pseudo_r a b

XMr1a r1 r1 a a sg13_hv_pmos w=0.3u l=1u ; narrow and short enough for 0.5 TOhm at fast_hot
XMr1b r1 r1 r12 r12 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr2a r2 r2 r12 r12 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr2b r2 r2 r23 r23 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr3a r3 r3 r23 r23 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr3b r3 r3 r34 r34 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr4a r4 r4 r34 r34 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr4b r4 r4 r45 r45 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr5a r5 r5 r45 r45 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr5b r5 r5 r56 r56 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr6a r6 r6 r56 r56 sg13_hv_pmos w=0.3u l=1u ; matches XMr1a
XMr6b r6 r6 b b sg13_hv_pmos w=0.3u l=1u ; matches XMr1a

.ends pga_pseudo_r

* Settle element of one side
* Eight sections in series spread a 0.5 V swing to about 60 mV each, near the range where a section
* still conducts in proportion to its voltage. The switches at both ends open the chain between
* modes, while each section keeps its bias from vcm.
.subckt settle_element vg out settle_n run_h run_l hold avdd vss
XMsi vg run_h chain0 vss sg13_hv_nmos w=0.3u l=0.45u ; minimum, about 1 fC into vg when it switches
XS1 chain0 chain1 settle_n run_l hold avdd vss settle_section
XS2 chain1 chain2 settle_n run_l hold avdd vss settle_section
XS3 chain2 chain3 settle_n run_l hold avdd vss settle_section
XS4 chain3 chain4 settle_n run_l hold avdd vss settle_section
XS5 chain4 chain5 settle_n run_l hold avdd vss settle_section
XS6 chain5 chain6 settle_n run_l hold avdd vss settle_section
XS7 chain6 chain7 settle_n run_l hold avdd vss settle_section
XS8 chain7 chain8 settle_n run_l hold avdd vss settle_section
XMso out run_h chain8 vss sg13_hv_nmos w=0.3u l=0.45u ; matches XMsi
.ends settle_element

* Settle section
* The sink draws the timer's current from x through XMd, so XMa and XMb share the gate drive of XMd
* at that current, whichever end is higher. The current enters from a and b through XMa and XMb,
* which leaves x about Ut/40 below them. No junction on x or g sits in an avdd well, whose leakage
* of about 0.4 pA at fast_hot would flow on to a and b.
.subckt settle_section a b settle_n run_l hold avdd vss
XMa a g x x sg13_hv_pmos w=2u l=4u ; 40 times XMd
XMb b g x x sg13_hv_pmos w=2u l=4u ; matches XMa
XMd g g x x sg13_hv_pmos w=0.3u l=24u ; reference of the pair
XMsnk g settle_n vss vss sg13_hv_nmos w=0.5u l=14u ; 1/22 of the timer's NMOS diode at ten times the timer current, sets the time constant

* Bias from the hold level between modes
* g then stays at its running level, because its few picoamperes would take tens of milliseconds
* to move it.
XMxh x run_l hold vss sg13_hv_nmos w=0.3u l=2u ; small, opens once at the start of the mode
.ends settle_section

* Settle mode timer
* cap_cmim MINUS faces vc, the high-impedance node.
.subckt settle_timer avdd vss ib_ota preset_h done_h settle_n run_h run_l

* Start current from the OTA bias
XMst nb ib_ota avdd avdd sg13_hv_pmos w=1u l=20u ; 1/57 of the 2 uA unit in strong inversion
XMna nb nb vss vss sg13_hv_nmos w=10u l=1u ; wide diode
XMnb vstart nb vss vss sg13_hv_nmos w=10u l=1u ; matches XMna, pulls vc down from avdd within 0.3 ms
XMr vstart vstart avdd avdd sg13_hv_pmos w=100u l=4u ; W/L 2000 times XMc, t1 about 19 ms at typical

* Timing capacitor and its diode
* XMc charges vc toward avdd on its own subthreshold current, which then falls as Ct n Ut / (t + t1).
XCt1 avdd vc cap_cmim w=57.7u l=57.7u ; 20 pF in four, t1 about 25 ms
XCt2 avdd vc cap_cmim w=57.7u l=57.7u ; a MIM device may not exceed 5625 um2
XCt3 avdd vc cap_cmim w=57.7u l=57.7u
XCt4 avdd vc cap_cmim w=57.7u l=57.7u
XMc vc vc avdd avdd sg13_hv_pmos w=0.5u l=40u ; timer diode

* Hold vc at the start level until cal_done
* Ct follows avdd up at power-up, so XMnb's 35 nA pulls vc down to XMr's level long before cal_done.
XMarm vc done_h vstart avdd sg13_hv_pmos w=0.5u l=2u ; on while cal_done is low

* Detect the end of the fade
* XMdet carries a hundred times the timer current against 27 pA from XMload, so det falls
* about a second after cal_done.
XMdet det vc avdd avdd sg13_hv_pmos w=5u l=4u ; W/L 100 times XMc
XMload det nb vss vss sg13_hv_nmos w=0.3u l=40u ; 1/1300 of XMna, about 27 pA
XCdet det vss cap_cmim w=5u l=5u ; 37 fF

* Run while cal_done is high and the fade has not ended
* det moves slowly, so the gate is long to limit its through current.
XMn1 run_l done_h n12 vss sg13_hv_nmos w=0.5u l=4u ; long, det crosses slowly
XMn2 n12 det vss vss sg13_hv_nmos w=0.5u l=4u ; matches XMn1
XMp1 run_l done_h avdd avdd sg13_hv_pmos w=1u l=4u ; twice N
XMp2 run_l det avdd avdd sg13_hv_pmos w=1u l=4u ; twice N
XMi run_h run_l vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter
XMip run_h run_l avdd avdd sg13_hv_pmos w=1u l=0.45u ; twice N

* Copy the timer current to the sinks
XMfeed settle_n vc avdd avdd sg13_hv_pmos w=5u l=40u ; ten times XMc, so the leakage of its drain into settle_n stays small
XMnd settle_n settle_n vss vss sg13_hv_nmos w=11u l=14u ; diode of the sinks, 22 times XMsnk

* Bias the sinks a hundred times harder while preset is high
* A sink alone would take milliseconds to pull its gate node down from power-up. With the boost the
* nodes sit at their level within microseconds, and in the 160 us of the search each XMd relaxes
* to the timer current.
XMpi preset_l preset_h vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter
XMpip preset_l preset_h avdd avdd sg13_hv_pmos w=1u l=0.45u ; twice N
XMbss boost preset_l avdd avdd sg13_hv_pmos w=0.5u l=0.45u ; on while preset is high
XMbst settle_n ib_ota boost avdd sg13_hv_pmos w=3u l=60u ; about 35 nA, 1/60 of the 2 uA unit
.ends settle_timer
