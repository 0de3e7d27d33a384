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

* first-order gear, as in the tone and duty benches
* klu, because sparse 1.3 spent most of a run factoring the matrix with the extracted core
.options maxord=1 klu
.control
save v(outi) v(outq) v(xstripi.c7p) v(xstripi.c7n) v(xstripi.vref) v(xstripi.corp) v(xstripi.corn) v(xstripq.c7p) v(xstripq.c7n) v(xstripq.vref) v(xstripq.corp) v(xstripq.corn)
tran 50n 330u 0 100n
* a transient fallback leaves the loop or the bias unsettled at the first point
if abs(v(xstripi.c7p)[0] - v(xstripi.c7n)[0]) > 0.05 | v(xstripi.vref)[0] < 0.6 | v(xstripi.vref)[0] > 0.9 | v(xstripi.corp)[0] + v(xstripi.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "symbol_errors = 24"
end
if abs(v(xstripq.c7p)[0] - v(xstripq.c7n)[0]) > 0.05 | v(xstripq.vref)[0] < 0.6 | v(xstripq.vref)[0] > 0.9 | v(xstripq.corp)[0] + v(xstripq.corn)[0] < 1.1
  echo "error: transient starts from an unsettled operating point"
  echo "symbol_errors = 24"
end
let outi = v(outi)
let outq = v(outq)
set wr_singlescale
set wr_vecnames
wrdata fsk.txt outi outq
.endc
.end
