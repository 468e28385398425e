* MEMS microphone front end, analog top level

.subckt micpreamp avdd dvdd vss iref mic_in mic_sub mic_guard outp outn
+ preset az inj strobe code4 code3 code2 code1 code0 cmp cal_done
Xcore avdd dvdd vss iref mic_in mic_sub mic_guard outp outn outp outn
+ preset az inj strobe code4 code3 code2 code1 code0 cmp cal_done micpreamp_core
.ends micpreamp

* Front end with the OTA outputs on ports of their own
* The stability testbench opens the tie between drvp and outp to probe the loops with every load in place.
.subckt micpreamp_core avdd dvdd vss iref mic_in mic_sub mic_guard outp outn drvp drvn
+ preset az inj strobe code4 code3 code2 code1 code0 cmp cal_done

* Blocks
Xbias avdd vss iref ib_fe ib_ota ib_cmp bias
Xladder avdd vss vb_in vcm vth_p vth_n inj_lo inj_hi ladder
Xfe avdd vss mic_in mic_sub mic_guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe settle_n run_h run_l fe_core
Xpga avdd vss mic_sub sf_d outp outn drvp drvn vcm code_h4 code_h3 code_h2 code_h1 code_h0 az_h ib_ota
+ preset_h done_h settle_n run_h run_l pga
Xcmp avdd vss outp outn vcm vth_p vth_n az_h strobe_h cmp_h ib_cmp comparator
Xshift avdd dvdd vss preset az inj strobe code4 code3 code2 code1 code0
+ preset_h az_h inj_h strobe_h code_h4 code_h3 code_h2 code_h1 code_h0 cmp_h cmp cal_done done_h shifters

* Estimated wire loads
* Lengths are from the floorplan sketch: the follower beside the PGA inputs, the ladder and comparator beside the PGA outputs, the shifters at the logic edge.
XWsub mic_sub vss cparasitic c=40f ; 200 um to both Cin
XWsfd sf_d vss cparasitic c=40f
XWoutp outp vss cparasitic c=30f ; PGA to comparator and output pin
XWoutn outn vss cparasitic c=30f
XWvcm vcm vss cparasitic c=30f
XWvb vb_in vss cparasitic c=20f
XWvthp vth_p vss cparasitic c=10f
XWvthn vth_n vss cparasitic c=10f
XWinjlo inj_lo vss cparasitic c=20f
XWinjhi inj_hi vss cparasitic c=20f
XWpre preset_h vss cparasitic c=30f ; shifter to follower and settle timer, 200 um
XWinj inj_h vss cparasitic c=15f
XWaz az_h vss cparasitic c=20f ; reaches PGA and comparator
XWstb strobe_h vss cparasitic c=10f
XWc4 code_h4 vss cparasitic c=15f
XWc3 code_h3 vss cparasitic c=15f
XWc2 code_h2 vss cparasitic c=15f
XWc1 code_h1 vss cparasitic c=15f
XWc0 code_h0 vss cparasitic c=15f
XWcmph cmp_h vss cparasitic c=10f
XWcmp cmp vss cparasitic c=10f
XWdone done_h vss cparasitic c=15f ; shifter to timer, beside the PGA
XWsettle settle_n vss cparasitic c=40f ; timer to both feedback arrays and the follower core
XWrunh run_h vss cparasitic c=40f
XWrunl run_l vss cparasitic c=40f

.ends micpreamp_core
