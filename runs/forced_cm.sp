caylog output stage under a forced cap common mode
.param md=1 vdiff=0 vc=0.3
vdd vdd 0 {vdd}
vmode mode 0 {vdd*md}
xmodeinv modeb mode vdd 0 sg13g2_inv_1
xbias vdd 0 vbn vbf vref bias

* caps forced through 1k, common mode swept
vcm cm 0 {vc}
vcp cp cm {vdiff/2}
vcn cm cn {vdiff/2}
rcp cp capp 1k
rcn cn capn 1k

* output stage on the correction gates of the differencing stage
xout vdd 0 capp capn corp corn gp gn vref vbn vbf mode modeb outstage
vic ic 0 0.75
rsp ic inp 500
rsn ic inn 500
xdiff vdd 0 inp inn corp corn d1p d1n vbn mode modeb diffstage
xcell1 vdd 0 d1p d1n c1p c1n vbn mode modeb gaincell

* ota sink diodes with a first-cut feed
igp vdd gp 20n
ign vdd gn 20n
xgp gp gp 0 0 sg13_lv_nmos w=2.4u l=12u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
xgn gn gn 0 0 sg13_lv_nmos w=2.4u l=12u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

* wire
cwcorp corp 0 40f
cwcorn corn 0 40f
cwd1p d1p 0 20f
cwd1n d1n 0 20f
cwbn vbn 0 200f
cwbf vbf 0 100f
cwref vref 0 60f

.control
foreach mode 0 1
  alterparam md=$mode
  foreach diff 0 0.2 -0.2
    alterparam vdiff=$diff
    reset
    save v(corp) v(corn) v(vref) @n.xdiff.xmc1.nsg13_lv_nmos[ids] @n.xdiff.xmc2.nsg13_lv_nmos[ids]

    * vref is taken from the operating point, because a swept point near the
    * charge threshold sometimes returns a wrong vref while the rest converges
    op
    set vref0 = "$&v(vref)"

    * both caps stay between 0 v and 0.55 v
    let start = abs($diff) / 2
    dc vcm $&start 0.45 0.01
    let cor_mv = 1000 * (v(corp) - v(corn))
    let cm_mv = 1000 * ((v(corp) + v(corn)) / 2 - $vref0)
    let imc1 = 1e6 * @n.xdiff.xmc1.nsg13_lv_nmos[ids]
    let imc2 = 1e6 * @n.xdiff.xmc2.nsg13_lv_nmos[ids]
    meas dc cor_ref find cor_mv at=0.3
    meas dc cor_hi max cor_mv
    meas dc cor_lo min cor_mv
    meas dc mc1_ref find imc1 at=0.3
    meas dc mc1_hi max imc1
    meas dc mc1_lo min imc1
    meas dc mc2_ref find imc2 at=0.3
    meas dc mc2_hi max imc2
    meas dc mc2_lo min imc2
    meas dc cm_hi max cm_mv
    meas dc cm_lo min cm_mv
    let cor_span = cor_hi - cor_lo
    let mc1_span = 100 * (mc1_hi - mc1_lo) / mc1_ref
    let mc2_span = 100 * (mc2_hi - mc2_lo) / mc2_ref
    echo "mode $mode diff $diff: corp-corn $&cor_ref mV, span $&cor_span mV; xmc1 $&mc1_ref uA, span $&mc1_span %; xmc2 $&mc2_ref uA, span $&mc2_span %; cm from vref $&cm_lo to $&cm_hi mV"
    print cor_mv imc1 imc2 cm_mv
  end
end
.endc
.end
