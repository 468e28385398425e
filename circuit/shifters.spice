* Level shifters

.subckt shifters avdd dvdd vss preset az inj strobe code4 code3 code2 code1 code0 preset_h az_h inj_h strobe_h code_h4 code_h3 code_h2 code_h1 code_h0 cmp_h cmp

* Detect missing dvdd
* The pull-up is kept weak so that it costs well under 1 uA once dvdd is present.
XDN det dvdd vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ; overpowers XDP as soon as dvdd passes about one threshold
XDP det vss avdd avdd sg13_hv_pmos w=0.3e-6 l=40e-6 ; long L limits the static current
XDI1 present det vss vss sg13_hv_nmos w=0.6e-6 l=0.45e-6 ; minimum-size logic
XDI2 present det avdd avdd sg13_hv_pmos w=1.2e-6 l=0.45e-6 ; twice N for a centred trip
XDI3 absent present vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; drives nine force gates
XDI4 absent present avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ; twice N for a centred trip

* Shift controls up, with preset and az forced high without dvdd
XUP avdd dvdd vss preset preset_h absent vss shifters_up
XUA avdd dvdd vss az az_h absent vss shifters_up
XUI avdd dvdd vss inj inj_h vss absent shifters_up
XUS avdd dvdd vss strobe strobe_h vss absent shifters_up

* Shift code up, forced low without dvdd
XUC4 avdd dvdd vss code4 code_h4 vss absent shifters_up
XUC3 avdd dvdd vss code3 code_h3 vss absent shifters_up
XUC2 avdd dvdd vss code2 code_h2 vss absent shifters_up
XUC1 avdd dvdd vss code1 code_h1 vss absent shifters_up
XUC0 avdd dvdd vss code0 code_h0 vss absent shifters_up

* Shift comparator decision down
* The first stage is a thick-oxide inverter on dvdd, so its gates can take the full avdd swing.
XDD1 cmp_b cmp_h vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; thick oxide for avdd at the gate
XDD2 cmp_b cmp_h dvdd dvdd sg13_hv_pmos w=4e-6 l=0.45e-6 ; wide, it has only dvdd of gate drive
XDD3 cmp cmp_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ; core inverter restores a clean dvdd edge
XDD4 cmp cmp_b dvdd dvdd sg13_lv_pmos w=1e-6 l=0.13e-6 ; twice N for a centred trip

.ends shifters

* One up-shifter, set and clear force the output high and low
.subckt shifters_up avdd dvdd vss in out set clear
XI1 in_b in vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ; core inverter for the complement
XI2 in_b in dvdd dvdd sg13_lv_pmos w=1e-6 l=0.13e-6 ; twice N for a centred trip
XN1 a in vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ; wide, only dvdd of gate drive against XP2
XN2 b in_b vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ; matches XN1
XP1 b a avdd avdd sg13_hv_pmos w=0.3e-6 l=2e-6 ; weak so XN1 and XN2 win at 1.08 V
XP2 a b avdd avdd sg13_hv_pmos w=0.3e-6 l=2e-6 ; matches XP1
XF1 a set vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; holds the output high without dvdd
XF2 b clear vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ; holds the output low without dvdd
XO1 out a vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ; drives PGA and comparator switch gates
XO2 out a avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ; twice N for a centred trip
.ends shifters_up
