* Level shifters

.subckt shifters avdd dvdd vss preset az inj strobe code4 code3 code2 code1 code0 preset_h az_h inj_h strobe_h code_h4 code_h3 code_h2 code_h1 code_h0 cmp_h cmp
+ cal_done done_h

* Detect missing dvdd
* The pull-up is kept weak so that it costs well under 1 uA once dvdd is present.
* Below the threshold of the hv devices their leakage alone would leave det, present and absent
* near the middle of avdd, so each node has a capacitor to the rail of its safe state.
XDN det dvdd vss vss sg13_hv_nmos w=0.45e-6 l=3e-6 ; weak, releases absent only after every up-shifter follows its input
XDP det vss avdd avdd sg13_hv_pmos w=0.3e-6 l=40e-6 ; long L limits the static current
XCD det avdd cap_cmim w=5e-6 l=5e-6 ; 37 fF, det follows avdd up while XDP is still off
XDI1 present det vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; minimum-size logic
XDI2 present det avdd avdd sg13_hv_pmos w=1.2e-6 l=0.45e-6 ; twice N for a centred trip
XCP present vss cap_cmim w=5e-6 l=5e-6 ; holds present low during the ramp
XDI3 absent present vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; drives ten force gates
XDI4 absent present avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ; twice N for a centred trip
XCA absent avdd cap_cmim w=5e-6 l=5e-6 ; absent follows avdd from 0 V on, against the force gates

* Shift controls up, with preset and az forced high without dvdd
XUP avdd dvdd vss preset preset_h absent shifters_up_high
XUA avdd dvdd vss az az_h absent shifters_up_high
XUI avdd dvdd vss inj inj_h absent shifters_up_low
XUS avdd dvdd vss strobe strobe_h absent shifters_up_low
XUD avdd dvdd vss cal_done done_h absent shifters_up_low

* Shift code up, forced low without dvdd
XUC4 avdd dvdd vss code4 code_h4 absent shifters_up_low
XUC3 avdd dvdd vss code3 code_h3 absent shifters_up_low
XUC2 avdd dvdd vss code2 code_h2 absent shifters_up_low
XUC1 avdd dvdd vss code1 code_h1 absent shifters_up_low
XUC0 avdd dvdd vss code0 code_h0 absent shifters_up_low

* Shift comparator decision down
* The first stage is a thick-oxide inverter on dvdd, so its gates can take the full avdd swing.
XDD1 cmp_b cmp_h vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; thick oxide for avdd at the gate
XDD2 cmp_b cmp_h dvdd dvdd sg13_hv_pmos w=4e-6 l=0.45e-6 ; wide, it has only dvdd of gate drive
XDD3 cmp cmp_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ; core inverter restores a clean dvdd edge
XDD4 cmp cmp_b dvdd dvdd sg13_lv_pmos w=1e-6 l=0.13e-6 ; twice N for a centred trip

.ends shifters

* Up-shifter forced high without dvdd
* The capacitors set the latch in its forced state while avdd ramps below the device thresholds.
* The output inverter is slow on purpose. Its edges spread a logic edge over several time steps in
* the front end, where the first cut's 0.2 ns edges stopped the calibration transient.
.subckt shifters_up_high avdd dvdd vss in out force
XI1 in_b in vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ; core inverter for the complement
XI2 in_b in dvdd dvdd sg13_lv_pmos w=1e-6 l=0.13e-6 ; twice N for a centred trip
XN1 a in vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ; wide, only dvdd of gate drive against XP2
XN2 b in_b vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ; matches XN1
XP1 b a avdd avdd sg13_hv_pmos w=0.3e-6 l=2e-6 ; weak so XN1 and XN2 win at 1.08 V
XP2 a b avdd avdd sg13_hv_pmos w=0.3e-6 l=2e-6 ; matches XP1
XF a force vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; holds the output high without dvdd
XCA a vss cap_cmim w=3e-6 l=3e-6 ; 13 fF start-up, holds a low
XCB b avdd cap_cmim w=3e-6 l=3e-6 ; 13 fF start-up, b follows avdd
XO1 out a vss vss sg13_hv_nmos w=0.4e-6 l=2e-6 ; long L, 4 to 10 ns edges into 50 fF
XO2 out a avdd avdd sg13_hv_pmos w=0.8e-6 l=2e-6 ; twice N
.ends shifters_up_high

* Up-shifter forced low without dvdd
.subckt shifters_up_low avdd dvdd vss in out force
XI1 in_b in vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ; core inverter for the complement
XI2 in_b in dvdd dvdd sg13_lv_pmos w=1e-6 l=0.13e-6 ; twice N for a centred trip
XN1 a in vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ; wide, only dvdd of gate drive against XP2
XN2 b in_b vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ; matches XN1
XP1 b a avdd avdd sg13_hv_pmos w=0.3e-6 l=2e-6 ; weak so XN1 and XN2 win at 1.08 V
XP2 a b avdd avdd sg13_hv_pmos w=0.3e-6 l=2e-6 ; matches XP1
XF b force vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; holds the output low without dvdd
XCA a avdd cap_cmim w=3e-6 l=3e-6 ; 13 fF start-up, a follows avdd
XCB b vss cap_cmim w=3e-6 l=3e-6 ; 13 fF start-up, holds b low
XO1 out a vss vss sg13_hv_nmos w=0.4e-6 l=2e-6 ; long L, 4 to 10 ns edges into 50 fF
XO2 out a avdd avdd sg13_hv_pmos w=0.8e-6 l=2e-6 ; twice N
.ends shifters_up_low
