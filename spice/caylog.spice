.subckt caylog VDD VSS INP INN MODE OUT RSSI

* mode line
xmodeinv MODEB MODE VDD VSS sg13g2_inv_1

* bias
xbias VDD VSS VBN VBF VREF bias

* input attenuator for ra, 4:1 with the common mode kept
* 100k in all loads the 1k source by 1 %
xrap INP TAPP VSS rppd w=1u l=144u b=0
xram TAPP TAPN VSS rppd w=1u l=96u b=0
xran TAPN INN VSS rppd w=1u l=144u b=0

* signal path
xdiff VDD VSS INP INN CORP CORN D1P D1N VBN MODE MODEB diffstage
xcore VDD VSS D1P D1N C7P C7N RSUM VBN VBF MODE MODEB core

* rectifiers ra, r0 and r1 outside the core
xrecta VDD VSS TAPP TAPN RSUM VBF MODE MODEB rectifier
xrect0 VDD VSS INP INN RSUM VBF MODE MODEB rectifier
xrect1 VDD VSS D1P D1N RSUM VBF MODE MODEB rectifier

* offset loop
xint VDD VSS C7P C7N CORP CORN VREF VBN VBF MODE MODEB integrator

* rssi
xrssi VDD VSS RSUM RSSI VBN MODE MODEB rssibuf

* output
xcomp VDD VSS C7P C7N COUT VBN MODE MODEB comparator
xoutinv OUT COUT VDD VSS sg13g2_inv_1

* wire
cwinp INP VSS 40f
cwinn INN VSS 40f
cwd1p D1P VSS 20f
cwd1n D1N VSS 20f
cwc7p C7P VSS 30f
cwc7n C7N VSS 30f
cwcorp CORP VSS 40f
cwcorn CORN VSS 40f
cwsum RSUM VSS 80f
cwbn VBN VSS 200f
cwbf VBF VSS 100f
cwref VREF VSS 60f
cwmode MODE VSS 20f
cwmodeb MODEB VSS 100f
.ends
