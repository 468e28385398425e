Forced states of the shifters and the comparator latch while avdd ramps without dvdd

* Supplies in the calibration's order, reset held
Vavdd avdd_src 0 pwl(0 0 10u 0 110u {vdd})
Vdvdd dvdd_src 0 pwl(0 0 150u 0 200u {dvdd})
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Cavdd avdd 0 1n
Cdvdd dvdd 0 1n
Iref avdd iref 1u

* Blocks on the power-up path, comparator inputs at vcm
Xbias avdd 0 iref ib_fe ib_ota ib_cmp bias
Xladder avdd 0 vb_in vcm vth_p vth_n inj_lo inj_hi ladder
Xcmp avdd 0 vcm vcm vcm vth_p vth_n az_h strobe_h cmp_h ib_cmp comparator
Xshift avdd dvdd 0 preset az inj strobe code4 code3 code2 code1 code0
+ preset_h az_h inj_h strobe_h code_h4 code_h3 code_h2 code_h1 code_h0 cmp_h cmp cal_done done_h shifters

* Wire loads of the top level
XWpre preset_h 0 cparasitic c=15f
XWinj inj_h 0 cparasitic c=15f
XWaz az_h 0 cparasitic c=20f
XWstb strobe_h 0 cparasitic c=10f
XWc4 code_h4 0 cparasitic c=15f
XWc3 code_h3 0 cparasitic c=15f
XWc2 code_h2 0 cparasitic c=15f
XWc1 code_h1 0 cparasitic c=15f
XWc0 code_h0 0 cparasitic c=15f
XWcmph cmp_h 0 cparasitic c=10f
XWcmp cmp 0 cparasitic c=10f
XWdone done_h 0 cparasitic c=15f

* Logic outputs in the reset state, from kit buffers on dvdd
XBpreset preset dvdd dvdd 0 sg13g2_buf_1
XBaz az dvdd dvdd 0 sg13g2_buf_1
XBinj inj 0 dvdd 0 sg13g2_buf_1
XBstrobe strobe 0 dvdd 0 sg13g2_buf_1
XBcode4 code4 dvdd dvdd 0 sg13g2_buf_1
XBcode3 code3 0 dvdd 0 sg13g2_buf_1
XBcode2 code2 0 dvdd 0 sg13g2_buf_1
XBcode1 code1 0 dvdd 0 sg13g2_buf_1
XBcode0 code0 0 dvdd 0 sg13g2_buf_1
XBdone cal_done 0 dvdd 0 sg13g2_buf_1

.option gmin=1e-15
.save v(avdd) v(dvdd) v(xshift.absent) v(xshift.xua.a) v(xshift.xua.b) v(xshift.xus.a) v(xshift.xus.b)
+ v(az_h) v(strobe_h) v(code_h4) v(xcmp.q) v(xcmp.qb)

.control
tran 0.1u 220u

* Take every state as a fraction of avdd from 0.2 V on
meas tran from_low when v(avdd)=0.2 rise=1
let scale = 1 / max(v(avdd), 1e-3)
let absent_ratio = v(xshift.absent) * scale
let high_latch = (v(xshift.xua.b) - v(xshift.xua.a)) * scale
let low_latch = (v(xshift.xus.a) - v(xshift.xus.b)) * scale
let sr_latch = (v(xcmp.qb) - v(xcmp.q)) * scale
meas tran absent_ratio_min min absent_ratio from=$&from_low to=150u
meas tran high_latch_min min high_latch from=$&from_low to=150u
meas tran low_latch_min min low_latch from=$&from_low to=150u
meas tran sr_latch_min min sr_latch from=$&from_low to=150u
let latch_margin = min(vecmin(high_latch_min), vecmin(low_latch_min))

* Find the dvdd that releases the shifters and the dvdd at which they follow their inputs
let absent_drop = v(xshift.absent) - v(avdd) / 2
let code4_rise = v(code_h4) - v(avdd) / 2
meas tran release_dvdd find v(dvdd) when absent_drop=0 fall=1 from=150u
meas tran follow_dvdd find v(dvdd) when code4_rise=0 rise=1 from=150u
let release_margin = release_dvdd - follow_dvdd

echo "absent_ratio_min = $&absent_ratio_min"
echo "latch_margin = $&latch_margin"
echo "sr_latch_min = $&sr_latch_min"
echo "release_dvdd = $&release_dvdd"
echo "follow_dvdd = $&follow_dvdd"
echo "release_margin = $&release_margin"
.endc
.end
