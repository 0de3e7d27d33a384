caylog offset-loop gain, broken at the correction gates, both modes
* the strip below is spice/caylog.spice with the integrator outputs renamed
* CORPI and CORNI; tests/test_benches.py keeps the two in step

.param md=1
vdd VDD 0 {vdd}
vmode MODE 0 {vdd*md}

vcm cm 0 0.75
rsp cm INP 500
rsn cm INN 500

* mode line
xmodeinv MODEB MODE VDD 0 sg13g2_inv_1
* bias
xbias VDD 0 VBN VBF VREF bias
* input attenuator for ra, 4:1 with the common mode kept
* 100k in all loads the 1k source by 1 %
xrap INP TAPP 0 rppd w=1u l=144u b=0
xram TAPP TAPN 0 rppd w=1u l=96u b=0
xran TAPN INN 0 rppd w=1u l=144u b=0
* signal path
xdiff VDD 0 INP INN CORP CORN D1P D1N VBN MODE MODEB diffstage
xcore VDD 0 D1P D1N C7P C7N RSUM VBN VBF MODE MODEB core
* rectifiers ra, r0 and r1 outside the core
xrecta VDD 0 TAPP TAPN RSUM VBF MODE MODEB rectifier
xrect0 VDD 0 INP INN RSUM VBF MODE MODEB rectifier
xrect1 VDD 0 D1P D1N RSUM VBF MODE MODEB rectifier
* offset loop
xint VDD 0 C7P C7N CORPI CORNI VREF VBN VBF MODE MODEB integrator
* rssi
xrssi VDD 0 RSUM RSSI VBN MODE MODEB rssibuf
* output
xcomp VDD 0 C7P C7N COUT VBN MODE MODEB comparator
xoutinv OUT COUT VDD 0 sg13g2_inv_1
* wire
cwinp INP 0 40f
cwinn INN 0 40f
cwd1p D1P 0 20f
cwd1n D1N 0 20f
cwc7p C7P 0 30f
cwc7n C7N 0 30f
cwcorp CORP 0 40f
cwcorn CORN 0 40f
cwsum RSUM 0 80f
cwbn VBN 0 200f
cwbf VBF 0 100f
cwref VREF 0 60f
cwmode MODE 0 20f
cwmodeb MODEB 0 100f

* break: closed at dc, open above a few mHz
lbreakp CORPI CORP 1e6
lbreakn CORNI CORN 1e6
cinjp CORP injp 1
cinjn CORN injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

* the correction gates of a second differencing stage load the integrator as the real ones do
xgateload VDD 0 cm cm CORPI CORNI LOADP LOADN VBN MODE MODEB diffstage
cwcorpi CORPI 0 40f
cwcorni CORNI 0 40f

xload outb OUT VDD 0 sg13g2_inv_1
cout OUT 0 10f
crssi RSSI 0 2p

.control
foreach mode 0 1
  alterparam md=$mode
  reset
  op
  * a transient fallback leaves the loop or the bias unsettled
  if abs(v(c7p) - v(c7n)) > 0.05 | v(vref) < 0.6 | v(vref) > 0.9 | v(corp) + v(corn) < 1.1
    echo "error: operating point not settled"
    echo "pm_deg = 0"
  end
  ac dec 40 1 100meg
  * loop gain with the inversion of the loop removed
  let loopgain = -(v(CORPI) - v(CORNI)) / (v(CORP) - v(CORN))
  let magnitude = db(loopgain)
  let phase = 180 / pi * cph(loopgain)
  meas ac fcross when magnitude=0 fall=1
  meas ac phase_cross find phase at=fcross
  * margin wrapped into -180 to 180 deg, so that a loop turned positive reads negative
  let margin = 180 + phase_cross
  let margin = margin - 360 * floor((margin + 180) / 360)
  echo "mode $mode crossing $&fcross Hz margin $&margin deg"
  set margin_$mode = "$&margin"
end
* the worse mode, kept in variables so that it does not rest on plot names
let pm_deg = $margin_0
if $margin_1 < $margin_0
  let pm_deg = $margin_1
end
echo "pm_deg = $&pm_deg"
.endc
.end
