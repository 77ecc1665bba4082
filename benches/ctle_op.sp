* ctle operating points

* supplies, reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* bench driver: vin is the open-circuit difference, twice what the pads see
vin sd 0 0
edp sp cm sd 0 0.5
edn sn cm sd 0 -0.5
vcm cm 0 {0.7*vdd}
rdp sp pad_p 50
rdn sn pad_n 50

* receiver front end
xterm pad_p pad_n in_p in_n vcm_t vcc 0 term
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vmute mute 0 0
xctle in_p in_n out_p out_n b0 b1 b2 mute vbn vcc vddl 0 ctle
* five latch inputs and the fan-out wire, estimated
xlp out_p 0 cparasitic c=80f
xln out_n 0 cparasitic c=80f

.control
let vcb_min = 10
let vce_max = -10
let tail_max = -10
let tail_min = 10
let muted_max = -10
let leak = 0
foreach code 0 7
  foreach m 0 1
    if $code = 7
      alter vb0 dc = $&vddl
      alter vb1 dc = $&vddl
      alter vb2 dc = $&vddl
    end
    if $m = 1
      alter vmute dc = $&vddl
    end
    dc vin -0.8 0.8 0.05
    let vcb = vecmin(v(xctle.x1n)-v(in_p))
    let vcb = min(vcb, vecmin(v(xctle.x1p)-v(in_n)))
    let vcb = min(vcb, vecmin(v(xctle.x1n)-v(xctle.vmb)))
    let vcb = min(vcb, vecmin(v(xctle.x1p)-v(xctle.vmb)))
    let vcb = min(vcb, vecmin(v(xctle.c2a)-v(xctle.x1p)))
    let vcb = min(vcb, vecmin(v(xctle.c2b)-v(xctle.x1n)))
    let vce = vecmax(v(xctle.x1n)-v(xctle.e1a))
    let vce = max(vce, vecmax(v(xctle.x1p)-v(xctle.e1b)))
    let vce = max(vce, vecmax(v(xctle.x1n)-v(xctle.em)))
    let vce = max(vce, vecmax(v(xctle.x1p)-v(xctle.em)))
    let vce = max(vce, vecmax(v(xctle.c2a)-v(xctle.e2a)))
    let vce = max(vce, vecmax(v(xctle.c2b)-v(xctle.e2b)))
    let thi = max(max(vecmax(v(xctle.t1)), vecmax(v(xctle.em))), vecmax(v(xctle.t2)))
    echo "boost $code mute $m: vcb min $&vcb vce max $&vce tail max $&thi"
    let vcb_min = min(vcb_min, vcb)
    let vce_max = max(vce_max, vce)
    let tail_max = max(tail_max, thi)
    if $m = 0
      let tlo = min(min(vecmin(v(xctle.t1)), vecmin(v(xctle.t2))), 10)
      let tail_min = min(tail_min, tlo)
    else
      let tlo = vecmin(v(xctle.em))
      let tail_min = min(tail_min, tlo)
      let muted_max = max(muted_max, vecmax(v(xctle.t1)))
      let od = v(out_p)-v(out_n)
      let leak = max(leak, vecmax(od)-vecmin(od))
    end
    alter vmute dc = 0
  end
end
echo "hbt_vcb_min_v = $&vcb_min"
echo "hbt_vce_max_v = $&vce_max"
echo "lv_tail_max_v = $&tail_max"
echo "lv_tail_min_v = $&tail_min"
echo "muted_tail_max_v = $&muted_max"
let leak_mv = leak*1e3
echo "muted_leak_mvpp = $&leak_mv"
.endc
.end
