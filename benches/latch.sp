* latch bench: data latch and margin path (mpre + latch)

* supplies and bias
VVCC vcc 0 {vdd}
VVCCD vccd 0 {vdd}
VVCCP vccp 0 {vdd}
VVCCM vccm 0 {vdd}
VVDDL vddl 0 {vddl}
IREF vcc iref 100u
XBIAS iref vbn vcc 0 bias

* clocks
* 8 GHz, 0.4 Vppd at vcc-0.1, started at the common mode
VCKP sckp vcc pwl(0 -0.1 12.5p -0.2 50p -0.2 75p 0 112.5p 0 125p -0.1 r=0)
VCKN sckn vcc pwl(0 -0.1 12.5p 0 50p 0 75p -0.2 112.5p -0.2 125p -0.1 r=0)
* interpolator output, ~50 ohm and ~200 um of wire
XRCKD1 sckp ckd_p 0 rppd w=4u l=0.5u
XRCKD2 sckn ckd_n 0 rppd w=4u l=0.5u
XCCKD1 ckd_p 0 cparasitic c=40f
XCCKD2 ckd_n 0 cparasitic c=40f
XRCKM1 sckp ckm_p 0 rppd w=4u l=0.5u
XRCKM2 sckn ckm_n 0 rppd w=4u l=0.5u
XCCKM1 ckm_p 0 cparasitic c=40f
XCCKM2 ckm_n 0 cparasitic c=40f
* 4 GHz for the demux loads, started low
VC4P sc4p vcc pwl(0 -0.2 112.5p -0.2 137.5p 0 237.5p 0 262.5p -0.2 362.5p -0.2 r=112.5p)
VC4N sc4n vcc pwl(0 0 112.5p 0 137.5p -0.2 237.5p -0.2 262.5p 0 362.5p 0 r=112.5p)
XRC41 sc4p c4_p 0 rppd w=4u l=0.5u
XRC42 sc4n c4_n 0 rppd w=4u l=0.5u
XCC41 c4_p 0 cparasitic c=40f
XCC42 c4_n 0 cparasitic c=40f

* data path
* ctle-like driver, ~250 ohm and 20 ff a side
VDP sdp vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
VDN sdn vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
XRDP sdp d_p 0 rppd w=1u l=0.7u
XRDN sdn d_n 0 rppd w=1u l=0.7u
XCDP d_p 0 cparasitic c=20f
XCDN d_n 0 cparasitic c=20f
* trim lines
VDT0 dt0 0 0
VDT1 dt1 0 0
VDT2 dt2 0 0
VDT3 dt3 0 0
VDT4 dt4 0 0
VDT5 dt5 0 0
XLD d_p d_n ckd_p ckd_n dt0 dt1 dt2 dt3 dt4 dt5 dq_p dq_n vbn vccd vddl 0 latch
* next stage: the first demux12
XCDQ1 dq_p 0 cparasitic c=5f
XCDQ2 dq_n 0 cparasitic c=5f
XDMD dq_p dq_n c4_p c4_n dd0_p dd0_n dd1_p dd1_n vbn vcc 0 demux12 itail=3m
XCDD1 dd0_p 0 cparasitic c=10f
XCDD2 dd0_n 0 cparasitic c=10f
XCDD3 dd1_p 0 cparasitic c=10f
XCDD4 dd1_n 0 cparasitic c=10f

* margin path
VMP smp vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
VMN smn vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
XRMP smp m_p 0 rppd w=1u l=0.7u
XRMN smn m_n 0 rppd w=1u l=0.7u
XCMP m_p 0 cparasitic c=20f
XCMN m_n 0 cparasitic c=20f
VTH0 th0 0 0
VTH1 th1 0 0
VTH2 th2 0 0
VTH3 th3 0 0
VTH4 th4 0 0
VTH5 th5 0 0
VTH6 th6 0 0
XMP m_p m_n th0 th1 th2 th3 th4 th5 th6 mo_p mo_n vbn vccp vddl 0 mpre
VMT0 mt0 0 0
VMT1 mt1 0 0
VMT2 mt2 0 0
VMT3 mt3 0 0
VMT4 mt4 0 0
VMT5 mt5 0 0
XLM mo_p mo_n ckm_p ckm_n mt0 mt1 mt2 mt3 mt4 mt5 mq_p mq_n vbn vccm vddl 0 latch
XCMQ1 mq_p 0 cparasitic c=5f
XCMQ2 mq_n 0 cparasitic c=5f
XDMM mq_p mq_n c4_p c4_n md0_p md0_n md1_p md1_n vbn vcc 0 demux12 itail=3m
XCMD1 md0_p 0 cparasitic c=10f
XCMD2 md0_n 0 cparasitic c=10f
XCMD3 md1_p 0 cparasitic c=10f
XCMD4 md1_n 0 cparasitic c=10f

.control
* constants
* vl register high, dcm input common mode against vcc
let vl = @vvddl[dc]
let dcm = @vdp[dc]
* a full decision in a search, and in a sensitivity sample
let qbig = 50m
let qfull = 70m

* one transient
save time v(xld.mp) v(xld.mn) v(xlm.mp) v(xlm.mn) v(dq_p) v(dq_n) v(mq_p) v(mq_n) v(d_p) v(d_n) v(m_p) v(m_n) v(mo_p) v(mo_n) v(ckd_p) v(ckd_n) vvccd#branch vvccp#branch v(vccd) v(xld.cbn) v(xld.cbp) v(xld.tb) v(xld.fp) v(xld.fn) v(xld.em1) v(xld.em2) v(xld.ym) v(xld.xm) v(xld.tm) v(xld.kn) v(xld.kp) v(xld.xs) v(xld.ys) v(xld.ts) v(xld.st) v(xld.ut) v(xld.xd) v(xld.ud) v(xld.vtt) v(xld.vtc) v(xld.vtd) v(xld.vtp) v(xld.vtn) v(xld.tbd) v(xld.kpd) v(xld.knd) v(xmp.f_p) v(xmp.f_n) v(xmp.b_p) v(xmp.b_n) v(xmp.c1) v(xmp.c2) v(xmp.e1) v(xmp.e2) v(xmp.vtd) v(xmp.st) v(xmp.ut) v(xmp.xd) v(xmp.ud) v(xmp.vtt) v(xmp.vtc) v(xmp.vtp) v(xmp.vtn) v(vccp)
stop when time > 300p
tran 1p 60n 0 3p
* the clock's first two rising crossings at the latch port (near 62.5 ps and 187.5 ps)
let xx = v(ckd_p) - v(ckd_n)
let nt = length(time)
let te = vector(2)
let ei = 0
while ei lt 2
  let i0 = mean(time lt ei*125p + 20p)*nt
  let i1 = min(mean(time lt ei*125p + 110p)*nt, nt - 1)
  let w = xx[i0,i1]
  let k = i0 + mean(w lt 0)*length(w)
  let x0 = xx[k-1]
  let x1 = xx[k]
  if (x0 ge 0) or (x1 lt 0)
    echo latch bench: no rising clock crossing near $&ei x 125 ps at the latch port
    quit 1
  end
  let te[ei] = time[k-1] + (0 - x0)/(x1 - x0)*(time[k] - time[k-1])
  let ei = ei + 1
end
let tper = te[1] - te[0]
if abs(tper - 125p) gt 1p
  echo latch bench: the clock period at the latch port is not 125 ps
  quit 1
end
let ee = te[1] + 2*tper

* searches: data path and margin path side by side
* data tasks: 0 trim, 1 trip trimmed, 2 3 clock-to-sample rise and fall, 4 sensitivity,
* 5 6 trip and gain at +31, 7 8 the same at -31, 9 trip at code 0, 10 idle
* margin tasks: 0 trim, 1 trip trimmed, 2..5 thresholds +63 +32 -32 -63, 6 trip at code 0,
* 7 output levels, 8 full code and full swing, 9 idle
let dsteps = vector(11)
let dsteps[0] = 6
let dsteps[1] = 11
let dsteps[2] = 8
let dsteps[3] = 8
let dsteps[4] = 7
let dsteps[5] = 8
let dsteps[6] = 1
let dsteps[7] = 8
let dsteps[8] = 1
let dsteps[9] = 10
let dsteps[10] = 1e9
let msteps = vector(10)
let msteps[0] = 6
let msteps[1] = 11
let msteps[2] = 11
let msteps[3] = 10
let msteps[4] = 10
let msteps[5] = 10
let msteps[6] = 11
let msteps[7] = 5
let msteps[8] = 4
let msteps[9] = 1e9
let thrcode = vector(4)
let thrcode[0] = 63
let thrcode[1] = 32
let thrcode[2] = -32
let thrcode[3] = -63
let thr = vector(4)
let pv = vector(5)
let pv[0] = -250m
let pv[1] = -50m
let pv[2] = 0
let pv[3] = 50m
let pv[4] = 250m
let pout = vector(5)
let fcode = vector(4)
let fcode[0] = 63
let fcode[1] = 63
let fcode[2] = -63
let fcode[3] = -63
let fin = vector(4)
let fin[0] = 250m
let fin[1] = -250m
let fin[2] = -250m
let fin[3] = 250m
let wa = vector(5)
let wb = vector(5)
let mpre_icc63 = 0
let dtask = 0
let dstep = 0
let mtask = 0
let mstep = 0
let dlo = 0
let dhi = 0
let dseen0 = 0
let dseen1 = 0
let dclear = 0
let mlo = 0
let mhi = 0
let mseen0 = 0
let mseen1 = 0
let mclear = 0
let dcode = 0
let mcode = 0
let dmag = 0
let mmag = 0
let dsign = 0
let msign = 0
let dq0 = 0
let mq0 = 0
let dvt = 0
let mvt = 0
let dos_u = 0
let mos_u = 0
let dtp31 = 0
let dtm31 = 0
let cts_r = 0
let cts_f = 0
let sens0 = 0
let gain0 = 0
let gainp = 0
let gainm = 0
let tdlast = 0
let txlast = 0
let telast = 0
let dprev = 0
let mprev = 0
let tprev = 0
let it = 0
while (dtask lt 10) or (mtask lt 9)
  * codes: data trim, margin trim, threshold
  let dtry = dcode
  if dtask eq 0
    let dtry = 0
    if dstep gt 0
      let dtry = (1 - 2*dsign)*(dmag + 2^(5 - dstep))
    end
  end
  if dtask eq 9
    let dtry = 0
  end
  if (dtask eq 5) or (dtask eq 6)
    let dtry = 31
  end
  if (dtask eq 7) or (dtask eq 8)
    let dtry = -31
  end
  let c = abs(dtry)
  foreach k 0 1 2 3 4
    let bv = (floor(c/2^$k) - 2*floor(c/2^($k+1)))*vl
    alter vdt$k dc = $&bv
  end
  let bv = (dtry lt 0)*vl
  alter vdt5 dc = $&bv
  let mtry = mcode
  if mtask eq 0
    let mtry = 0
    if mstep gt 0
      let mtry = (1 - 2*msign)*(mmag + 2^(5 - mstep))
    end
  end
  if (mtask eq 6) or (mtask eq 7)
    let mtry = 0
  end
  let c = abs(mtry)
  foreach k 0 1 2 3 4
    let bv = (floor(c/2^$k) - 2*floor(c/2^($k+1)))*vl
    alter vmt$k dc = $&bv
  end
  let bv = (mtry lt 0)*vl
  alter vmt5 dc = $&bv
  let tcode = 0
  if (mtask ge 2) and (mtask le 5)
    let tcode = thrcode[mtask - 2]
  end
  if mtask eq 8
    let tcode = fcode[mstep]
  end
  let c = abs(tcode)
  foreach k 0 1 2 3 4 5
    let bv = (floor(c/2^$k) - 2*floor(c/2^($k+1)))*vl
    alter vth$k dc = $&bv
  end
  let bv = (tcode lt 0)*vl
  alter vth6 dc = $&bv
  let wake = ((dprev eq 0) ne (dtry eq 0)) or ((mprev eq 0) ne (mtry eq 0)) or ((tprev eq 0) ne (tcode eq 0))
  if wake
    let ee = ee + 1250p
  else
    if (dtry ne dprev) or (mtry ne mprev) or (tcode ne tprev)
      let ee = ee + 375p
    end
  end
  let dprev = dtry
  let mprev = mtry
  let tprev = tcode
  * data path stimulus
  let sens = (dtask eq 4) or (dtask eq 6) or (dtask eq 8)
  let dx = (dlo + dhi)/2
  let la = dx
  let lb = dx
  let td = 0
  let pw = 100p
  let per = 250p
  if (dtask eq 0) or (dtask eq 10)
    let la = dvt
    let lb = dvt
  end
  if (dtask eq 2) or (dtask eq 3)
    let la = dvt - 50m
    let lb = dvt + 50m
    if dtask eq 3
      let la = dvt + 50m
      let lb = dvt - 50m
    end
    let td = ee + dx
    let pw = 1n
    let per = 2n
  end
  if sens
    let vc = dvt
    if dtask eq 6
      let vc = dtp31
    end
    if dtask eq 8
      let vc = dtm31
    end
    let la = vc + dx
    let lb = vc - dx
    let td = ee + 50p
    let pw = 1n
    let per = 2n
  end
  let pa = dcm + la/2
  let pb = dcm + lb/2
  let na = dcm - la/2
  let nb = dcm - lb/2
  alter @vdp[pulse] = [ $&pa $&pb $&td 25p 25p $&pw $&per ]
  alter @vdn[pulse] = [ $&na $&nb $&td 25p 25p $&pw $&per ]
  * margin path stimulus: a DC level
  let mthr = 0
  let mx = (mlo + mhi)/2
  if (mtask eq 0) or (mtask eq 9)
    let mx = 0
  end
  if mtask eq 7
    let mx = pv[mstep]
  end
  if mtask eq 8
    let mx = fin[mstep]
  end
  let pa = dcm + mx/2
  let na = dcm - mx/2
  alter @vmp[pulse] = [ $&pa $&pa 0 25p 25p 1n 2n ]
  alter @vmn[pulse] = [ $&na $&na 0 25p 25p 1n 2n ]
  * segment length: one sample, or two for the sensitivity and gain segments
  let tend = ee + 55p
  let enext = ee + 125p
  if sens
    let tend = ee + 180p
    let enext = ee + 250p
  end
  * run the segment
  delete all
  stop when time > $&tend
  resume
  let nt = length(time)
  let xd = v(xld.mp) - v(xld.mn)
  let xm = v(xlm.mp) - v(xlm.mn)
  let tr = ee + 50p
  let k = mean(time lt tr)*nt
  let f = (tr - time[k-1])/(time[k] - time[k-1])
  let dqd = xd[k-1] + f*(xd[k] - xd[k-1])
  let mqd = xm[k-1] + f*(xm[k] - xm[k-1])
  let dres = dqd gt 0
  let mres = mqd gt 0
  if mtask eq 7
    let xo = v(mo_p) - v(mo_n)
    let mpo = xo[k-1] + f*(xo[k] - xo[k-1])
  end
  if mtask eq 2
    * mpre's current at threshold code +63 (its largest), over the segment's last clock period
    let ja = mean(time lt ee - 70p)*nt
    let q = integ(-vvccp#branch)
    let mpre_icc63 = (q[nt-1] - q[ja])/(time[nt-1] - time[ja])
  end
  if sens
    let tr = ee + 175p
    let k = mean(time lt tr)*nt
    let f = (tr - time[k-1])/(time[k] - time[k-1])
    let dqd2 = xd[k-1] + f*(xd[k] - xd[k-1])
    let dres = (dqd ge qfull) and (dqd2 le -qfull)
    let tr = ee + 5p
    let k = mean(time lt tr)*nt
    let f = (tr - time[k-1])/(time[k] - time[k-1])
    let g1 = xd[k-1] + f*(xd[k] - xd[k-1])
    let tr = ee + 130p
    let k = mean(time lt tr)*nt
    let f = (tr - time[k-1])/(time[k] - time[k-1])
    let g2 = xd[k-1] + f*(xd[k] - xd[k-1])
    let gs = (g1 - g2)/(2*dx)
    if (dtask eq 4) and (dstep eq 0)
      let gain0 = gs
    end
    if dtask eq 6
      let gainp = gs
    end
    if dtask eq 8
      let gainm = gs
    end
  end
  if (dtask eq 2) or (dtask eq 3)
    * the step's crossing of the trip level at the d port in the 60 ps after it starts, and the
    * clock's rising crossing at the latch port next to E
    let xx = v(d_p) - v(d_n) - dvt
    if dtask eq 3
      let xx = dvt - v(d_p) + v(d_n)
    end
    let i0 = mean(time lt td)*nt
    let i1 = min(mean(time lt td + 60p)*nt, nt - 1)
    let w = xx[i0,i1]
    let k = i0 + mean(w lt 0)*length(w)
    let x0 = xx[k-1]
    let x1 = xx[k]
    if (x0 ge 0) or (x1 lt 0)
      echo latch bench: the data step does not cross the trip level in segment $&it
      quit 1
    end
    let txlast = time[k-1] + (0 - x0)/(x1 - x0)*(time[k] - time[k-1]) - ee
    let tdlast = dx
    let xx = v(ckd_p) - v(ckd_n)
    let i0 = mean(time lt ee - 30p)*nt
    let i1 = min(mean(time lt ee + 30p)*nt, nt - 1)
    let w = xx[i0,i1]
    let k = i0 + mean(w lt 0)*length(w)
    let x0 = xx[k-1]
    let x1 = xx[k]
    if (x0 ge 0) or (x1 lt 0)
      echo latch bench: no rising clock crossing at the latch port in segment $&it
      quit 1
    end
    let telast = time[k-1] + (0 - x0)/(x1 - x0)*(time[k] - time[k-1]) - ee
  end
  let ee = enext
  * data path: update
  if dtask eq 0
    if dstep eq 0
      let dq0 = dres
      let dsign = 1 - dres
    else
      if dres eq dq0
        let dmag = dmag + 2^(5 - dstep)
      end
    end
  else
    let up = dres
    if (dtask eq 2) or (dtask eq 3)
      * a decision that saw the new level means the step came before the sampling instant
      let up = 1 - dres
      if dtask eq 3
        let up = dres
      end
    end
    let dclear = dclear + ((abs(dqd) ge qbig) or sens)
    if up
      let dhi = dx
      let dseen1 = 1
    else
      let dlo = dx
      let dseen0 = 1
    end
  end
  let dstep = dstep + 1
  if dstep ge dsteps[dtask]
    if (dtask ne 0) and (dtask ne 4) and (dtask ne 6) and (dtask ne 8) and ((dseen0 eq 0) or (dseen1 eq 0) or (dclear eq 0))
      echo latch bench: data path search $&dtask did not bracket its answer with full decisions
      quit 1
    end
    if (dtask eq 4) and (dseen1 eq 0)
      echo latch bench: the data latch failed the sensitivity test at every amplitude up to 16 mV
      quit 1
    end
    let dmid = (dlo + dhi)/2
    if dtask eq 0
      let dcode = (1 - 2*dsign)*dmag
    end
    if dtask eq 1
      let dvt = dmid
    end
    if dtask eq 2
      let cts_r = txlast + (dmid - tdlast) - telast
    end
    if dtask eq 3
      let cts_f = txlast + (dmid - tdlast) - telast
    end
    if dtask eq 4
      let sens0 = dmid
    end
    if dtask eq 9
      let dos_u = dmid
    end
    if dtask eq 5
      let dtp31 = dmid
    end
    if dtask eq 7
      let dtm31 = dmid
    end
    let dtask = dtask + 1
    let dstep = 0
    let dseen0 = 0
    let dseen1 = 0
    let dclear = 0
    let dlo = -64m
    let dhi = 64m
    if (dtask eq 2) or (dtask eq 3)
      let dlo = -60p
      let dhi = 40p
    end
    if (dtask eq 4) or (dtask eq 6) or (dtask eq 8)
      let dlo = 0
      let dhi = 16m
    end
    if dtask eq 5
      let dlo = 0
      let dhi = 128m
    end
    if dtask eq 7
      let dlo = -128m
      let dhi = 0
    end
  end
  * margin path: update
  if mtask eq 0
    if mstep eq 0
      let mq0 = mres
      let msign = 1 - mres
    else
      if mres eq mq0
        let mmag = mmag + 2^(5 - mstep)
      end
    end
  end
  if mtask eq 7
    let pout[mstep] = mpo
  end
  if mtask eq 8
    let wa[mstep] = tend - 125p
    let wb[mstep] = tend
  end
  if (mtask ne 0) and (mtask ne 7) and (mtask ne 8) and (mtask ne 9)
    let mclear = mclear + (abs(mqd) ge qbig)
    if mres
      let mhi = mx
      let mseen1 = 1
    else
      let mlo = mx
      let mseen0 = 1
    end
  end
  let mstep = mstep + 1
  if mstep ge msteps[mtask]
    if (mtask ne 0) and (mtask ne 7) and (mtask ne 8) and ((mseen0 eq 0) or (mseen1 eq 0) or (mclear eq 0))
      echo latch bench: margin path search $&mtask did not bracket its answer with full decisions
      quit 1
    end
    let mmid = (mlo + mhi)/2
    if mtask eq 0
      let mcode = (1 - 2*msign)*mmag
    end
    if mtask eq 1
      let mvt = mmid
    end
    if (mtask ge 2) and (mtask le 5)
      let thr[mtask - 2] = mmid
    end
    if mtask eq 6
      let mos_u = mmid
    end
    let mtask = mtask + 1
    let mstep = 0
    let mseen0 = 0
    let mseen1 = 0
    let mclear = 0
    let mlo = -64m
    let mhi = 64m
    if mtask eq 2
      let mlo = 60m
      let mhi = 320m
    end
    if mtask eq 6
      let mlo = -128m
      let mhi = 128m
    end
    if (mtask ge 3) and (mtask le 5)
      * the line through the trimmed trip and +63 misses by mismatch, compression and heating;
      * +-80 mV so that the second step, 40 mV off, regenerates fully at slow_hot
      let mc = mvt + (thr[0] - mvt)*thrcode[mtask - 2]/63
      let mlo = mc - 80m
      let mhi = mc + 80m
    end
  end
  let it = it + 1
end

* last segment: currents, operating budget, mpre delay
* four samples: d = trip +- 50 mV; mpre steps -100 -> +100 -> -100 mV
let c = abs(dcode)
foreach k 0 1 2 3 4
  let bv = (floor(c/2^$k) - 2*floor(c/2^($k+1)))*vl
  alter vdt$k dc = $&bv
end
let bv = (dcode lt 0)*vl
alter vdt5 dc = $&bv
let c = abs(mcode)
foreach k 0 1 2 3 4
  let bv = (floor(c/2^$k) - 2*floor(c/2^($k+1)))*vl
  alter vmt$k dc = $&bv
end
let bv = (mcode lt 0)*vl
alter vmt5 dc = $&bv
foreach k 0 1 2 3 4 5 6
  alter vth$k dc = 0
end
let wake = ((dprev eq 0) ne (dcode eq 0)) or ((mprev eq 0) ne (mcode eq 0)) or (tprev ne 0)
if wake
  let ee = ee + 1250p
else
  if (dcode ne dprev) or (mcode ne mprev) or (tprev ne 0)
    let ee = ee + 375p
  end
end
let ss = ee - 70p
let tend = ee + 500p
let pa = dcm + (dvt + 50m)/2
let pb = dcm + (dvt - 50m)/2
let na = dcm - (dvt + 50m)/2
let nb = dcm - (dvt - 50m)/2
let td = ee + 50p
alter @vdp[pulse] = [ $&pa $&pb $&td 25p 25p 100p 250p ]
alter @vdn[pulse] = [ $&na $&nb $&td 25p 25p 100p 250p ]
let pa = dcm - 50m
let pb = dcm + 50m
let td = ss + 80p
alter @vmp[pulse] = [ $&pa $&pb $&td 25p 25p 75p 1n ]
alter @vmn[pulse] = [ $&pb $&pa $&td 25p 25p 75p 1n ]
delete all
stop when time > $&tend
resume
let nt = length(time)
let i0 = mean(time lt ss)*nt
let i1 = nt - 1
* q follows d: + - + - at the four samples, read 65 ps after each edge
let xq = v(dq_p) - v(dq_n)
let qi = 0
while qi lt 4
  let tr = ee + qi*125p + 65p
  let k = mean(time lt tr)*nt
  let qv = xq[k] * (1 - 2*(qi - 2*floor(qi/2)))
  if qv lt 0.1
    echo latch bench: the data latch's q does not follow d = trip +- 50 mV (sample $&qi)
    quit 1
  end
  let qi = qi + 1
end
* operating budget: every npn13G2 of the data latch and of mpre, and their tails
let vce = vector(24)
let vcb = vector(24)
let e = v(xld.cbn) - v(xld.tb)
let vce[0] = vecmax(e[i0,i1])
let e = v(xld.cbn) - v(ckd_p)
let vcb[0] = vecmin(e[i0,i1])
let e = v(xld.cbp) - v(xld.tb)
let vce[1] = vecmax(e[i0,i1])
let e = v(xld.cbp) - v(ckd_n)
let vcb[1] = vecmin(e[i0,i1])
let e = v(vccd) - v(xld.fp)
let vce[2] = vecmax(e[i0,i1])
let e = v(vccd) - v(xld.cbp)
let vcb[2] = vecmin(e[i0,i1])
let e = v(vccd) - v(xld.fn)
let vce[3] = vecmax(e[i0,i1])
let e = v(vccd) - v(xld.cbn)
let vcb[3] = vecmin(e[i0,i1])
let e = v(xld.mn) - v(xld.em1)
let vce[4] = vecmax(e[i0,i1])
let e = v(xld.mn) - v(d_p)
let vcb[4] = vecmin(e[i0,i1])
let e = v(xld.mp) - v(xld.em2)
let vce[5] = vecmax(e[i0,i1])
let e = v(xld.mp) - v(d_n)
let vcb[5] = vecmin(e[i0,i1])
let e = v(xld.mn) - v(xld.ym)
let vce[6] = vecmax(e[i0,i1])
let e = v(xld.mn) - v(xld.mp)
let vcb[6] = vecmin(e[i0,i1])
let e = v(xld.mp) - v(xld.ym)
let vce[7] = vecmax(e[i0,i1])
let e = v(xld.mp) - v(xld.mn)
let vcb[7] = vecmin(e[i0,i1])
let e = v(xld.xm) - v(xld.tm)
let vce[8] = vecmax(e[i0,i1])
let e = v(xld.xm) - v(xld.kn)
let vcb[8] = vecmin(e[i0,i1])
let e = v(xld.ym) - v(xld.tm)
let vce[9] = vecmax(e[i0,i1])
let e = v(xld.ym) - v(xld.kp)
let vcb[9] = vecmin(e[i0,i1])
let e = v(dq_n) - v(xld.xs)
let vce[10] = vecmax(e[i0,i1])
let e = v(dq_n) - v(xld.mp)
let vcb[10] = vecmin(e[i0,i1])
let e = v(dq_p) - v(xld.xs)
let vce[11] = vecmax(e[i0,i1])
let e = v(dq_p) - v(xld.mn)
let vcb[11] = vecmin(e[i0,i1])
let e = v(dq_n) - v(xld.ys)
let vce[12] = vecmax(e[i0,i1])
let e = v(dq_n) - v(dq_p)
let vcb[12] = vecmin(e[i0,i1])
let e = v(dq_p) - v(xld.ys)
let vce[13] = vecmax(e[i0,i1])
let e = v(dq_p) - v(dq_n)
let vcb[13] = vecmin(e[i0,i1])
let e = v(xld.xs) - v(xld.ts)
let vce[14] = vecmax(e[i0,i1])
let e = v(xld.xs) - v(xld.kp)
let vcb[14] = vecmin(e[i0,i1])
let e = v(xld.ys) - v(xld.ts)
let vce[15] = vecmax(e[i0,i1])
let e = v(xld.ys) - v(xld.kn)
let vcb[15] = vecmin(e[i0,i1])
let e = v(xld.st) - v(xld.ut)
let vce[16] = vecmax(e[i0,i1])
let e = v(xld.st) - v(xld.vtc)
let vcb[16] = vecmin(e[i0,i1])
let e = v(xld.vtc) - v(xld.vtd)
let vce[17] = vecmax(e[i0,i1])
let vcb[17] = 0
let e = v(xld.mp) - v(xld.st)
let vce[18] = vecmax(e[i0,i1])
let e = v(xld.mp) - v(xld.vtp)
let vcb[18] = vecmin(e[i0,i1])
let e = v(xld.mn) - v(xld.st)
let vce[19] = vecmax(e[i0,i1])
let e = v(xld.mn) - v(xld.vtn)
let vcb[19] = vecmin(e[i0,i1])
let e = v(dq_p) - v(xld.mp)
let vce[20] = vecmax(e[i0,i1])
let vcb[20] = vecmin(e[i0,i1])
let e = v(dq_n) - v(xld.mn)
let vce[21] = vecmax(e[i0,i1])
let vcb[21] = vecmin(e[i0,i1])
let e = v(xld.xd) - v(xld.ud)
let vce[22] = vecmax(e[i0,i1])
let e = v(xld.xd) - v(xld.vtc)
let vcb[22] = vecmin(e[i0,i1])
let e = v(vccd) - v(xld.xd)
let vce[23] = vecmax(e[i0,i1])
let e = v(vccd) - v(xld.vtt)
let vcb[23] = vecmin(e[i0,i1])
let latch_vce_max = vecmax(vce)
let latch_vcb_min = vecmin(vcb)
let vds = vector(5)
let e = v(xld.tm)
let vds[0] = vecmin(e[i0,i1])
let e = v(xld.ts)
let vds[1] = vecmin(e[i0,i1])
let e = v(xld.tbd)
let vds[2] = vecmin(e[i0,i1])
let e = v(xld.kpd)
let vds[3] = vecmin(e[i0,i1])
let e = v(xld.knd)
let vds[4] = vecmin(e[i0,i1])
let latch_vds_min = vecmin(vds)
* mpre: windows 0..3 the four full-code segments, 4 the last segment
let wa[4] = ss
let wb[4] = time[nt-1]
let pcb = vector(5)
let pce = vector(5)
let pocl = vector(4)
let poch = vector(4)
let ptv = vector(5)
let wi = 0
while wi lt 5
  let j0 = mean(time lt wa[wi])*nt
  let j1 = min(mean(time lt wb[wi])*nt, nt - 1)
  let cb = 10
  let ce = -10
  * input followers
  let e = v(vccp) - v(m_p)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(vccp) - v(xmp.f_p)
  let ce = max(ce, vecmax(e[j0,j1]))
  let e = v(vccp) - v(m_n)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(vccp) - v(xmp.f_n)
  let ce = max(ce, vecmax(e[j0,j1]))
  * degenerated pair
  let e = v(xmp.c1) - v(xmp.b_p)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(xmp.c1) - v(xmp.e1)
  let ce = max(ce, vecmax(e[j0,j1]))
  let e = v(xmp.c2) - v(xmp.b_n)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(xmp.c2) - v(xmp.e2)
  let ce = max(ce, vecmax(e[j0,j1]))
  * cascodes
  let e = v(mo_n) - v(xmp.vtt)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(mo_n) - v(xmp.c1)
  let ce = max(ce, vecmax(e[j0,j1]))
  let e = v(mo_p) - v(xmp.vtt)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(mo_p) - v(xmp.c2)
  let ce = max(ce, vecmax(e[j0,j1]))
  * dac cascodes and dump top
  let e = v(xmp.st) - v(xmp.vtc)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(xmp.st) - v(xmp.ut)
  let ce = max(ce, vecmax(e[j0,j1]))
  let e = v(xmp.xd) - v(xmp.vtc)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(xmp.xd) - v(xmp.ud)
  let ce = max(ce, vecmax(e[j0,j1]))
  let e = v(vccp) - v(xmp.vtt)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(vccp) - v(xmp.xd)
  let ce = max(ce, vecmax(e[j0,j1]))
  * cascode base diode
  let e = v(xmp.vtc) - v(xmp.vtd)
  let ce = max(ce, vecmax(e[j0,j1]))
  * steering pair
  let e = v(mo_p) - v(xmp.vtp)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(mo_p) - v(xmp.st)
  let ce = max(ce, vecmax(e[j0,j1]))
  let e = v(mo_n) - v(xmp.vtn)
  let cb = min(cb, vecmin(e[j0,j1]))
  let e = v(mo_n) - v(xmp.st)
  let ce = max(ce, vecmax(e[j0,j1]))
  let pcb[wi] = cb
  let pce[wi] = ce
  * tails
  let e = v(xmp.e1)
  let f = v(xmp.e2)
  let ptv[wi] = min(vecmin(e[j0,j1]), vecmin(f[j0,j1]))
  if wi lt 4
    * output common mode against vcc
    let e = (v(mo_p) + v(mo_n))/2 - v(vccp)
    let pocl[wi] = vecmin(e[j0,j1])
    let poch[wi] = vecmax(e[j0,j1])
  end
  let wi = wi + 1
end
let mpre_vcb_min = pcb[4]
let mpre_vce_max = pce[4]
let mpre_full_vcb_min = vecmin(pcb[0,3])
let mpre_full_vce_max = vecmax(pce[0,3])
let mpre_full_ocm_min = vecmin(pocl)
let mpre_full_ocm_max = vecmax(poch)
let mpre_tail_vds_min = vecmin(ptv)
* mean supply currents over two clock periods from E (time-weighted)
let ja = mean(time lt ee)*nt
let jb = mean(time lt ee + 250p)*nt
let q = integ(-vvccd#branch)
let latch_icc = (q[jb] - q[ja])/(time[jb] - time[ja])
let q = integ(-vvccp#branch)
let mpre_icc = (q[jb] - q[ja])/(time[jb] - time[ja])
* mpre delay: input zero crossing to output crossing of the middle of its settled levels
let xi = v(m_p) - v(m_n)
let xo = v(mo_p) - v(mo_n)
let k = mean(time lt ss + 78p)*nt
let olo = xo[k]
let k = mean(time lt ss + 178p)*nt
let ohi = xo[k]
if ohi - olo lt 0.1
  echo latch bench: mpre output does not follow its input step
  quit 1
end
let xo = xo - (olo + ohi)/2
let tx = vector(4)
let wi = 0
while wi lt 4
  let ta = ss + 82p
  let tb = ss + 178p
  let sg = 1
  if wi ge 2
    let ta = ss + 182p
    let tb = ss + 300p
    let sg = -1
  end
  let yy = sg*xi
  if (wi eq 1) or (wi eq 3)
    let yy = sg*xo
  end
  let i0 = mean(time lt ta)*nt
  let i1 = min(mean(time lt tb)*nt, nt - 1)
  let w = yy[i0,i1]
  let k = i0 + mean(w lt 0)*length(w)
  let x0 = yy[k-1]
  let x1 = yy[k]
  if (x0 ge 0) or (x1 lt 0)
    echo latch bench: no mpre crossing found ($&wi)
    quit 1
  end
  let tx[wi] = time[k-1] + (0 - x0)/(x1 - x0)*(time[k] - time[k-1])
  let wi = wi + 1
end
let mpre_delay = ((tx[1] - tx[0]) + (tx[3] - tx[2]))/2
* mpre gain (slope over +-50 mV) and compression at +-250 mV (the worse sign)
let mpre_gain = (pout[3] - pout[1])/100m
let cpos = 1 - (pout[4] - pout[2])/(mpre_gain*250m)
let cneg = 1 - (pout[2] - pout[0])/(mpre_gain*250m)
let mpre_compression = 100*max(cpos, cneg)
* the data latch's gain at full trim against its trimmed code
let trim_gain_change = 100*max(abs(gainp/gain0 - 1), abs(gainm/gain0 - 1))

* figures
let v = 1000*dos_u
echo data_offset_untrimmed_mv = $&v
let v = 1000*mos_u
echo margin_offset_untrimmed_mv = $&v
let v = dcode + 0
echo data_trim_code = $&v
let v = mcode + 0
echo margin_trim_code = $&v
let v = 1000*abs(dvt)
echo offset_trimmed_mv = $&v
let v = 1000*abs(mvt)
echo offset_trimmed_mv = $&v
let v = 1000*dtp31
echo trim_trip_p31_mv = $&v
let v = 1000*dtm31
echo trim_trip_m31_mv = $&v
let v = 1000*(dtp31 - dtm31)/62
echo trim_lsb_mv = $&v
let v = 1000*sens0
echo sensitivity_mv = $&v
echo trim_gain_p31 = $&gainp
echo trim_gain_m31 = $&gainm
echo trim_gain_0 = $&gain0
echo trim_gain_change_pct = $&trim_gain_change
let v = 1e12*cts_r
echo clk_to_sample_rise_ps = $&v
let v = 1e12*cts_f
echo clk_to_sample_fall_ps = $&v
let v = 1e12*(cts_r + cts_f)/2
echo clk_to_sample_ps = $&v
let v = 1000*thr[0]
echo thresh_mv_p63 = $&v
let v = 1000*thr[1]
echo thresh_mv_p32 = $&v
let v = 1000*thr[2]
echo thresh_mv_m32 = $&v
let v = 1000*thr[3]
echo thresh_mv_m63 = $&v
let v = 1e12*mpre_delay
echo mpre_delay_ps = $&v
echo mpre_gain = $&mpre_gain
echo mpre_compression_pct = $&mpre_compression
let v = 1000*latch_icc
echo latch_icc_ma = $&v
let v = 1000*mpre_icc
echo mpre_icc_ma = $&v
let v = 1000*mpre_icc63
echo mpre_icc_p63_ma = $&v
echo latch_vcb_min_v = $&latch_vcb_min
echo latch_vce_max_v = $&latch_vce_max
echo latch_tail_vds_min_v = $&latch_vds_min
echo mpre_vcb_min_v = $&mpre_vcb_min
echo mpre_vce_max_v = $&mpre_vce_max
echo mpre_full_vcb_min_v = $&mpre_full_vcb_min
echo mpre_full_vce_max_v = $&mpre_full_vce_max
echo mpre_full_out_cm_min_v = $&mpre_full_ocm_min
echo mpre_full_out_cm_max_v = $&mpre_full_ocm_max
echo mpre_tail_vds_min_v = $&mpre_tail_vds_min
quit 0
.endc
.end
