* latch bench searches: the data path and the margin path side by side in one transient, the tasks
* as the deck's dlast, mlast and untrim pick them, then the figures of the trims and offsets

* constants
* vl register high, dcm input common mode against vcc
let vl = @vvddl[dc]
let dcm = @vdp[dc]
* a full decision in a search, and in a sensitivity sample
let qbig = 50m
let qfull = 70m

* tasks run: data 0..dlast and margin 0..mlast, less the trips at trim code 0 (data 9, margin 6),
* which run when untrim is 1; each path then idles until the other is done
if (dlast lt 0) or (dlast gt 8) or (mlast lt 0) or (mlast gt 8) or ((untrim ne 0) and (untrim ne 1))
  echo latch bench: dlast and mlast must lie in 0..8 and untrim be 0 or 1
  quit 1
end
let drun = vector(11) le dlast
let drun[9] = untrim
let drun[10] = 1
let mrun = vector(10) le mlast
let mrun[6] = untrim
let mrun[9] = 1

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
    while drun[dtask] eq 0
      let dtask = dtask + 1
    end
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
    while mrun[mtask] eq 0
      let mtask = mtask + 1
    end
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

* figures of the trims and offsets, in this order: data path, then margin path
if untrim
  let v = 1000*dos_u
  echo data_offset_untrimmed_mv = $&v
  let v = 1000*mos_u
  echo margin_offset_untrimmed_mv = $&v
end
let v = dcode + 0
echo data_trim_code = $&v
let v = mcode + 0
echo margin_trim_code = $&v
if dlast ge 1
  let v = 1000*abs(dvt)
  echo offset_trimmed_mv = $&v
end
if mlast ge 1
  let v = 1000*abs(mvt)
  echo offset_trimmed_mv = $&v
end
