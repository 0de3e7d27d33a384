caylog zero-IF 4-FSK burst into two strips in quadrature, mode 0
.include spice/caylog.spice
.include tests/cases/fsk_phase.inc

vdd vdd 0 {vdd}
vmode mode 0 0

* 1 mV peak, 10 mV differential offset on both strips
vcm cm 0 0.75
bip sip cm v = 5m + 0.5m * cos(v(phase))
bin sin cm v = -5m - 0.5m * cos(v(phase))
bqp sqp cm v = 5m + 0.5m * sin(v(phase))
bqn sqn cm v = -5m - 0.5m * sin(v(phase))
rip sip inpi 500
rin sin inni 500
rqp sqp inpq 500
rqn sqn innq 500

xstripi vdd 0 inpi inni mode outi rssii caylog
xstripq vdd 0 inpq innq mode outq rssiq caylog
xloadi outbi outi vdd 0 sg13g2_inv_1
xloadq outbq outq vdd 0 sg13g2_inv_1
couti outi 0 10f
coutq outq 0 10f
crssii rssii 0 2p
crssiq rssiq 0 2p

.options method=gear reltol=1e-4
.control
save v(outi) v(outq)
op
tran 50n 330u 0 100n
let outi = v(outi)
let outq = v(outq)
set wr_singlescale
set wr_vecnames
wrdata fsk.txt outi outq
.endc
.end
