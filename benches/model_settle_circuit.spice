* Settle mode timer and elements

* Supply
Vavdd avdd 0 {vdd}

* Bias and ladder
Iref avdd iref 1u
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Rcmp avdd ib_cmp 100k
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder

* Preset and cal_done through the shifters' output resistance
* Preset opens at 50 us and cal_done rises 200 us later, after a search as short as the logic's.
Vpreset_drive preset_drive 0 pwl(0 {vdd} 50u {vdd} 50.1u 0)
Rpreset preset_drive preset_h 1k
Vdone_drive done_drive 0 pwl(0 0 $DONE 0 $DONE_EDGE {vdd})
Rdone done_drive done_h 1k
XWpre preset_h 0 cparasitic c=30f
XWdone done_h 0 cparasitic c=15f
XWsettle settle_n 0 cparasitic c=40f

* PGA at code 20 with autozero open
* The bench holds both ends of each feedback network, so the current of each holding source is the
* current of its network. The OTA's outputs stay tied to the held outputs, because an OTA left to
* rail stopped the transient at slow_cold when run_h fell.
Vinp inp 0 {0.6*vdd}
Vinn inn 0 {0.6*vdd}
Vcode4 code_h4 0 {vdd}
Vcode3 code_h3 0 0
Vcode2 code_h2 0 {vdd}
Vcode1 code_h1 0 0
Vcode0 code_h0 0 0
Vaz az_h 0 0
Xpga avdd 0 inp inn outp outn outp outn vcm code_h4 code_h3 code_h2 code_h1 code_h0 az_h ib_ota
+ preset_h done_h settle_n run_h run_l pga
Voutp outp 0 {0.5*vdd}
Voutn outn 0 {0.5*vdd}
Vgp xpga.vgp 0 {0.5*vdd}
Vgn xpga.vgn 0 {0.5*vdd}

* Follower core with both sensing nodes held
Xfe avdd 0 mm sub guard sf_d vb_in inj_lo inj_hi preset_h inj_h ib_fe settle_n run_h run_l fe_core
Vinj inj_h 0 0
XCsub sub 0 cap_cmim w=73u l=73u
XCsfd sf_d 0 cap_cmim w=73u l=73u
Vmm mm 0 {0.32*vdd}
Vmm_d xfe.mm_d 0 {0.32*vdd}

* Tap on the timing capacitor
* It draws attoamperes while the timer runs. The readings set it to 1 Ohm to hold vc at a level of
* the run.
Vvc vc_set 0 0
Rvc vc_set xpga.xsettle.vc 1e18

.option gmin=1e-15
