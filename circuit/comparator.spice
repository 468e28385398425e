* Calibration comparator

.subckt comparator avdd vss outp outn vcm vth_p vth_n az_h strobe_h cmp_h ib_cmp

* Mirror bias current
XMB ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2e-6 l=4e-6 ; 1 uA diode, long L for mirror accuracy
XMT1 tail ib_cmp avdd avdd sg13_hv_pmos w=2e-6 l=4e-6 ; preamp tail, 1 uA per copy
XMT2 tail ib_cmp avdd avdd sg13_hv_pmos w=2e-6 l=4e-6 ; second copy, 2 uA in all

* Invert and delay autozero
XMIA az_b az_h vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; minimum-size logic
XMIB az_b az_h avdd avdd sg13_hv_pmos w=1.2e-6 l=0.45e-6 ; twice N for a centred trip
XMDA az_d az_b vss vss sg13_hv_nmos w=0.6e-6 l=2e-6 ; long L adds a few ns of delay
XMDB az_d az_b avdd avdd sg13_hv_pmos w=1.2e-6 l=2e-6 ; long L adds a few ns of delay
XMEA az_db az_d vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; minimum-size logic
XMEB az_db az_d avdd avdd sg13_hv_pmos w=1.2e-6 l=0.45e-6 ; twice N for a centred trip

* Couple inputs and threshold
* Both preamp inputs are sampled at vcm and the threshold enters through XTP and XTN, half of Cin each.
* Parasitic capacitance on ip and in then scales signal and threshold alike and cannot move the trip point.
* Bottom plates (MINUS) face the floating nodes, because the model's series resistor on PLUS makes the operating point ill-conditioned there.
XCP1 outp ip cap_cmim w=11.4e-6 l=11.4e-6 ; unit of 196 fF, two units make Cin
XCP2 outp ip cap_cmim w=11.4e-6 l=11.4e-6 ; second unit of Cin
XCN1 outn in cap_cmim w=11.4e-6 l=11.4e-6 ; matches XCP1
XCN2 outn in cap_cmim w=11.4e-6 l=11.4e-6 ; matches XCP2
XTP tp ip cap_cmim w=11.4e-6 l=11.4e-6 ; one unit, steps by -V_th after autozero
XTN tn in cap_cmim w=11.4e-6 l=11.4e-6 ; one unit, steps by +V_th after autozero

* Sample vcm during autozero
XSPN ip az_h vcm vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; small for low charge injection
XSPP ip az_b vcm avdd sg13_hv_pmos w=0.6e-6 l=0.45e-6 ; same size as N so the charges partly cancel
XSNN in az_h vcm vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; mirror of XSPN
XSNP in az_b vcm avdd sg13_hv_pmos w=0.6e-6 l=0.45e-6 ; mirror of XSPP

* Swap threshold taps after autozero
* The swap uses the delayed az_d so that ip and in are already floating when the bottom plates move.
XTP1 tp az_d vth_p vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; bottom plate, size not critical
XTP2 tp az_db vth_p avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; bottom plate
XTP3 tp az_db vth_n vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; bottom plate
XTP4 tp az_d vth_n avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; bottom plate
XTN1 tn az_d vth_n vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; bottom plate
XTN2 tn az_db vth_n avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; bottom plate
XTN3 tn az_db vth_p vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; bottom plate
XTN4 tn az_d vth_p avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; bottom plate

* Amplify ahead of the latch
* Keep this stage unclocked, because a clocked pair on the floating inputs kicked them by about 0.9 V.
* The cross-coupled loads cancel 70 percent of the diode conductance, which lifts the gain to about 19.
XP1 pn ip tail tail sg13_hv_pmos w=20e-6 l=1e-6 ng=4 ; weak inversion for gm, offset is stored
XP2 pp in tail tail sg13_hv_pmos w=20e-6 l=1e-6 ng=4 ; matches XP1
XL1 pn pn vss vss sg13_hv_nmos w=1e-6 l=10e-6 ; diode load, long L for low gm
XL2 pp pp vss vss sg13_hv_nmos w=1e-6 l=10e-6 ; matches XL1
XL3 pn pp vss vss sg13_hv_nmos w=0.7e-6 l=10e-6 ; 0.7 of XL1 keeps margin against load latch-up
XL4 pp pn vss vss sg13_hv_nmos w=0.7e-6 l=10e-6 ; matches XL3

* Store preamp offset on coupling caps
XKP pp la cap_cmim w=11.4e-6 l=11.4e-6 ; one unit, large against the latch gate
XKN pn lb cap_cmim w=11.4e-6 l=11.4e-6 ; matches XKP
XSLA la az_h vcm vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; small, its injection is divided by the preamp gain
XSLB la az_b vcm avdd sg13_hv_pmos w=0.6e-6 l=0.45e-6 ; same size as N
XSLC lb az_h vcm vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; mirror of XSLA
XSLD lb az_b vcm avdd sg13_hv_pmos w=0.6e-6 l=0.45e-6 ; mirror of XSLB

* Decide on strobe
XMC sa_tail strobe_h vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ; clocked tail
XM1 xa la sa_tail vss sg13_hv_nmos w=8e-6 l=1e-6 ng=2 ; 8 um^2, offset divided by preamp gain
XM2 xb lb sa_tail vss sg13_hv_nmos w=8e-6 l=1e-6 ng=2 ; matches XM1
XM3 outa outb xa vss sg13_hv_nmos w=4e-6 l=1e-6 ; long L for matching
XM4 outb outa xb vss sg13_hv_nmos w=4e-6 l=1e-6 ; matches XM3
XM5 outa outb avdd avdd sg13_hv_pmos w=4e-6 l=1e-6 ; long L for matching
XM6 outb outa avdd avdd sg13_hv_pmos w=4e-6 l=1e-6 ; matches XM5

* Precharge high while strobe is low
XMR1 outa strobe_h avdd avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; reset only
XMR2 outb strobe_h avdd avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; reset only
XMR3 xa strobe_h avdd avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; reset only
XMR4 xb strobe_h avdd avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ; reset only

* Buffer latch outputs
XIA1 set outa vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; minimum-size logic
XIA2 set outa avdd avdd sg13_hv_pmos w=1.2e-6 l=0.45e-6 ; twice N for a centred trip
XIB1 reset outb vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; matches XIA1
XIB2 reset outb avdd avdd sg13_hv_pmos w=1.2e-6 l=0.45e-6 ; matches XIA2

* Hold decision in NOR latch
* Autozero clears q, so the latch has a defined state while avdd ramps and never resolves from noise.
* Below the device thresholds, az_h is not yet high, and the start-up capacitors hold the cleared state.
XQ1 q reset vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; logic
XQ2 q qb vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; logic
XQ9 q az_h vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; clear during autozero
XQ3 q reset q3 avdd sg13_hv_pmos w=2.4e-6 l=0.45e-6 ; series stack, four times N
XQ4 q3 qb q4 avdd sg13_hv_pmos w=2.4e-6 l=0.45e-6 ; series stack
XQ10 q4 az_h avdd avdd sg13_hv_pmos w=2.4e-6 l=0.45e-6 ; series stack, opens during autozero
XQ5 qb set vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; logic
XQ6 qb q vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; logic
XQ7 qb set q7 avdd sg13_hv_pmos w=2.4e-6 l=0.45e-6 ; series pair, four times N
XQ8 q7 q avdd avdd sg13_hv_pmos w=2.4e-6 l=0.45e-6 ; series pair
XCQ q vss cap_cmim w=3e-6 l=3e-6 ; 13 fF start-up, q low while avdd is below the thresholds
XCQB qb avdd cap_cmim w=3e-6 l=3e-6 ; 13 fF start-up, qb follows avdd

* Estimated wire loads on the latch nodes
XWxa xa vss cparasitic c=2f
XWxb xb vss cparasitic c=2f
XWouta outa vss cparasitic c=3f
XWoutb outb vss cparasitic c=3f
XWset set vss cparasitic c=2f
XWreset reset vss cparasitic c=2f
XWq q vss cparasitic c=2f
XWqb qb vss cparasitic c=2f

* Drive output
XO1 cmp_h qb vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; drives the down-shifter and wiring
XO2 cmp_h qb avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ; twice N for a centred trip

.ends comparator
