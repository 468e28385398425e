OTA static transfer in resistive feedback for the model fit

* Supply, bias and common-mode reference
Vavdd avdd 0 {vdd}
Iref avdd iref 1u
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Rfe avdd ib_fe 100k
Rcmp avdd ib_cmp 100k
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder

* Differential drive about vcm
Vdrive drive_p vcm dc 0
Edrive drive_n vcm drive_p vcm -1

* Closed loop of gain 15, as the PGA at code 16
* The resistors set the OTA's DC in place of the capacitors, so the sweep reads its static error.
Rin_p drive_p vg_p 1meg
Rfb_p outn vg_p 15meg
Rin_n drive_n vg_n 1meg
Rfb_n outp vg_n 15meg
Xota avdd 0 vg_p vg_n outp outn outp outn vcm ib_ota pga_ota

.option gmin=1e-15

.control
optran 0 1 1 0 0 0

* Sweep the output to 1.2 V a side
dc vdrive -0.09 0.09 0.003
let output = v(outp) - v(outn)
let error = v(vg_p) - v(vg_n)
let common = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata ota_transfer.txt output error common
.endc
.end
