* Programmable gain amplifier

.subckt pga avdd vss inp inn outp outn vcm code_h4 code_h3 code_h2 code_h1 code_h0 az_h ib_ota

* Bias reference
XMref ib_ota ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit, gm/ID 8 at 2 uA (gmid.py)

* NMOS bias reference
XMbn ibn ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMbnd ibn ibn vss vss sg13_hv_nmos w=3.5u l=4u ; 2 uA unit, gm/ID 8 at 2 uA (gmid.py)

* NMOS cascode bias
XMbc vbnc ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMbcd vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=4u ; weak diode sets about 0.3 V across the sinks

* PMOS cascode bias
XMbps vbpc ibn vss vss sg13_hv_nmos w=3.5u l=4u ; 2 uA unit
XMbpd vbpc vbpc avdd avdd sg13_hv_pmos w=1u l=4u ; weak diode sets about 0.3 V across the top sources

* Input pair
XMtail tail ib_ota avdd avdd sg13_hv_pmos w=184u l=4u ng=16 ; 16 units, 32 uA
XMinp foldn vgp tail tail sg13_hv_pmos w=500u l=2u ng=20 ; gm/ID 18 at 16 uA (gmid.py), large area for flicker
XMinn foldp vgn tail tail sg13_hv_pmos w=500u l=2u ng=20 ; gm/ID 18 at 16 uA (gmid.py)

* Folding sinks
* Only 3 of the 11 units follow the common-mode loop. With all 11 on cmy the mirror pole fell below the loop crossover.
XMsn foldn ibn vss vss sg13_hv_nmos w=28u l=4u ng=8 ; 8 units, gm/ID 8 at 22 uA for all 11 (gmid.py), long L for flicker
XMsp foldp ibn vss vss sg13_hv_nmos w=28u l=4u ng=8 ; 8 units
XMsnc foldn cmy vss vss sg13_hv_nmos w=10.5u l=4u ng=3 ; 3 units, common-mode control
XMspc foldp cmy vss vss sg13_hv_nmos w=10.5u l=4u ng=3 ; 3 units

* NMOS cascodes
XMcn outn vbnc foldn vss sg13_hv_nmos w=12.5u l=1u ; gm/ID 15 at 6 uA (gmid.py)
XMcp outp vbnc foldp vss sg13_hv_nmos w=12.5u l=1u ; gm/ID 15 at 6 uA (gmid.py)

* Top sources and PMOS cascodes
XMtn topn ib_ota avdd avdd sg13_hv_pmos w=34.5u l=4u ng=3 ; 3 units, gm/ID 8 at 6 uA (gmid.py)
XMtp topp ib_ota avdd avdd sg13_hv_pmos w=34.5u l=4u ng=3 ; 3 units
XMpcn outn vbpc topn avdd sg13_hv_pmos w=22.5u l=1u ; gm/ID 12 at 6 uA (gmid.py)
XMpcp outp vbpc topp avdd sg13_hv_pmos w=22.5u l=1u ; gm/ID 12 at 6 uA (gmid.py)

* Common-mode feedback, differential difference pairs
* The pairs saturate at large swing, but symmetrically, so the sensed common mode stays right and only the loop gain drops at the peaks.
XMta cta ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMtb ctb ib_ota avdd avdd sg13_hv_pmos w=11.5u l=4u ; 2 uA unit
XMapl cmx outp cta cta sg13_hv_pmos w=3.7u l=2u ; gm/ID 9 at 1 uA (gmid.py), wide linear range
XMamn cmy vcm cta cta sg13_hv_pmos w=3.7u l=2u
XMbpl cmx outn ctb ctb sg13_hv_pmos w=3.7u l=2u
XMbmn cmy vcm ctb ctb sg13_hv_pmos w=3.7u l=2u
XMcx cmx cmx vss vss sg13_hv_nmos w=3.5u l=4u ; dummy load, keeps the pairs symmetric
XMcy cmy cmy vss vss sg13_hv_nmos w=3.5u l=4u ; mirror master of the controlled sinks, 1 unit

* Input capacitors
XCinp inp vgp cap_cmim w=73u l=73u ; 8.0 pF
XCinn inn vgn cap_cmim w=73u l=73u ; 8.0 pF

* Code and autozero inverters
XMi4n code_l4 code_h4 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMi4p code_l4 code_h4 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi3n code_l3 code_h3 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMi3p code_l3 code_h3 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi2n code_l2 code_h2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMi2p code_l2 code_h2 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi1n code_l1 code_h1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMi1p code_l1 code_h1 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMi0n code_l0 code_h0 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMi0p code_l0 code_h0 avdd avdd sg13_hv_pmos w=1u l=0.45u
XMian az_l az_h vss vss sg13_hv_nmos w=0.5u l=0.45u
XMiap az_l az_h avdd avdd sg13_hv_pmos w=1u l=0.45u

* Feedback networks
* vgp is the inverting input of outn, so its network returns from outn.
XFp vgp outn vcm code_h4 code_h3 code_h2 code_h1 code_h0 code_l4 code_l3 code_l2 code_l1 code_l0 az_h az_l avdd vss pga_feedback
XFn vgn outp vcm code_h4 code_h3 code_h2 code_h1 code_h0 code_l4 code_l3 code_l2 code_l1 code_l0 az_h az_l avdd vss pga_feedback

.ends pga

* Feedback array, pseudo-resistor and autozero switch of one side
.subckt pga_feedback vg out vcm c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b az azb avdd vss

* Fixed feedback, 18 units
XCf0 out vg cap_cmim w=3.18u l=3.18u ; 15.7 fF unit, square so every unit has the same edge share
XCf1 out vg cap_cmim w=3.18u l=3.18u
XCf2 out vg cap_cmim w=3.18u l=3.18u
XCf3 out vg cap_cmim w=3.18u l=3.18u
XCf4 out vg cap_cmim w=3.18u l=3.18u
XCf5 out vg cap_cmim w=3.18u l=3.18u
XCf6 out vg cap_cmim w=3.18u l=3.18u
XCf7 out vg cap_cmim w=3.18u l=3.18u
XCf8 out vg cap_cmim w=3.18u l=3.18u
XCf9 out vg cap_cmim w=3.18u l=3.18u
XCf10 out vg cap_cmim w=3.18u l=3.18u
XCf11 out vg cap_cmim w=3.18u l=3.18u
XCf12 out vg cap_cmim w=3.18u l=3.18u
XCf13 out vg cap_cmim w=3.18u l=3.18u
XCf14 out vg cap_cmim w=3.18u l=3.18u
XCf15 out vg cap_cmim w=3.18u l=3.18u
XCf16 out vg cap_cmim w=3.18u l=3.18u
XCf17 out vg cap_cmim w=3.18u l=3.18u

* Switched units
* The plate on vg stays fixed. The other plate goes to out when the bit is set and to vcm when it is clear.
* Bit 0, 1 unit
XCb0_0 p0 vg cap_cmim w=3.18u l=3.18u
XMon0n p0 c0 out vss sg13_hv_nmos w=1u l=0.45u
XMon0p p0 c0b out avdd sg13_hv_pmos w=1u l=0.45u
XMoff0n p0 c0b vcm vss sg13_hv_nmos w=1u l=0.45u
XMoff0p p0 c0 vcm avdd sg13_hv_pmos w=1u l=0.45u

* Bit 1, 2 units
XCb1_0 p1 vg cap_cmim w=3.18u l=3.18u
XCb1_1 p1 vg cap_cmim w=3.18u l=3.18u
XMon1n p1 c1 out vss sg13_hv_nmos w=1u l=0.45u
XMon1p p1 c1b out avdd sg13_hv_pmos w=1u l=0.45u
XMoff1n p1 c1b vcm vss sg13_hv_nmos w=1u l=0.45u
XMoff1p p1 c1 vcm avdd sg13_hv_pmos w=1u l=0.45u

* Bit 2, 4 units
XCb2_0 p2 vg cap_cmim w=3.18u l=3.18u
XCb2_1 p2 vg cap_cmim w=3.18u l=3.18u
XCb2_2 p2 vg cap_cmim w=3.18u l=3.18u
XCb2_3 p2 vg cap_cmim w=3.18u l=3.18u
XMon2n p2 c2 out vss sg13_hv_nmos w=1u l=0.45u
XMon2p p2 c2b out avdd sg13_hv_pmos w=1u l=0.45u
XMoff2n p2 c2b vcm vss sg13_hv_nmos w=1u l=0.45u
XMoff2p p2 c2 vcm avdd sg13_hv_pmos w=1u l=0.45u

* Bit 3, 8 units
XCb3_0 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_1 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_2 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_3 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_4 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_5 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_6 p3 vg cap_cmim w=3.18u l=3.18u
XCb3_7 p3 vg cap_cmim w=3.18u l=3.18u
XMon3n p3 c3 out vss sg13_hv_nmos w=1u l=0.45u
XMon3p p3 c3b out avdd sg13_hv_pmos w=1u l=0.45u
XMoff3n p3 c3b vcm vss sg13_hv_nmos w=1u l=0.45u
XMoff3p p3 c3 vcm avdd sg13_hv_pmos w=1u l=0.45u

* Bit 4, 16 units
XCb4_0 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_1 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_2 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_3 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_4 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_5 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_6 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_7 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_8 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_9 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_10 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_11 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_12 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_13 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_14 p4 vg cap_cmim w=3.18u l=3.18u
XCb4_15 p4 vg cap_cmim w=3.18u l=3.18u
XMon4n p4 c4 out vss sg13_hv_nmos w=1u l=0.45u
XMon4p p4 c4b out avdd sg13_hv_pmos w=1u l=0.45u
XMoff4n p4 c4b vcm vss sg13_hv_nmos w=1u l=0.45u
XMoff4p p4 c4 vcm avdd sg13_hv_pmos w=1u l=0.45u
* Pseudo-resistor, six back-to-back pairs
XMr1a r1 r1 vg vg sg13_hv_pmos w=0.3u l=1u ; minimum width keeps the leakage in the fA range
XMr1b r1 r1 r12 r12 sg13_hv_pmos w=0.3u l=1u
XMr2a r2 r2 r12 r12 sg13_hv_pmos w=0.3u l=1u
XMr2b r2 r2 r23 r23 sg13_hv_pmos w=0.3u l=1u
XMr3a r3 r3 r23 r23 sg13_hv_pmos w=0.3u l=1u
XMr3b r3 r3 r34 r34 sg13_hv_pmos w=0.3u l=1u
XMr4a r4 r4 r34 r34 sg13_hv_pmos w=0.3u l=1u
XMr4b r4 r4 r45 r45 sg13_hv_pmos w=0.3u l=1u
XMr5a r5 r5 r45 r45 sg13_hv_pmos w=0.3u l=1u
XMr5b r5 r5 r56 r56 sg13_hv_pmos w=0.3u l=1u
XMr6a r6 r6 r56 r56 sg13_hv_pmos w=0.3u l=1u
XMr6b r6 r6 out out sg13_hv_pmos w=0.3u l=1u

* Autozero switch
* NMOS only, because a PMOS junction in an avdd well leaks about 0.4 pA into vg at fast_hot and lifts it 0.5 V through the pseudo-resistor.
XMazn out az vg vss sg13_hv_nmos w=4u l=0.45u ; about 3 kOhm at slow_cold with vg at vcm

.ends pga_feedback
