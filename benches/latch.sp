* latch bench, the whole characterisation: data latch and margin path (mpre + latch)
.include benches/latch_circuit.inc

.control
* tasks: data searches 0..dlast, margin searches 0..mlast (each at most 8), the trips at trim code 0
* when untrim is 1, the last segment when budget is 1
let dlast = 8
let mlast = 8
let untrim = 1
let budget = 1
if budget and ((dlast lt 1) or (mlast lt 8))
  echo latch bench: the last segment needs data searches 0..1 and margin searches 0..8
  quit 1
end
.include benches/latch_search.inc

* the searches leave the codes (dcode, mcode), the trimmed trips (dvt, mvt) and what each search
* found; the last segment runs at the trimmed codes
if budget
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
end

* figures of the other searches and of the last segment
if dlast ge 5
  let v = 1000*dtp31
  echo trim_trip_p31_mv = $&v
end
if dlast ge 7
  let v = 1000*dtm31
  echo trim_trip_m31_mv = $&v
  let v = 1000*(dtp31 - dtm31)/62
  echo trim_lsb_mv = $&v
end
if dlast ge 4
  let v = 1000*sens0
  echo sensitivity_mv = $&v
end
if dlast ge 6
  echo trim_gain_p31 = $&gainp
end
if dlast ge 8
  echo trim_gain_m31 = $&gainm
end
if dlast ge 4
  echo trim_gain_0 = $&gain0
end
if dlast ge 8
  * the data latch's gain at full trim against its trimmed code
  let trim_gain_change = 100*max(abs(gainp/gain0 - 1), abs(gainm/gain0 - 1))
  echo trim_gain_change_pct = $&trim_gain_change
end
if dlast ge 2
  let v = 1e12*cts_r
  echo clk_to_sample_rise_ps = $&v
end
if dlast ge 3
  let v = 1e12*cts_f
  echo clk_to_sample_fall_ps = $&v
  let v = 1e12*(cts_r + cts_f)/2
  echo clk_to_sample_ps = $&v
end
if mlast ge 2
  let v = 1000*thr[0]
  echo thresh_mv_p63 = $&v
end
if mlast ge 3
  let v = 1000*thr[1]
  echo thresh_mv_p32 = $&v
end
if mlast ge 4
  let v = 1000*thr[2]
  echo thresh_mv_m32 = $&v
end
if mlast ge 5
  let v = 1000*thr[3]
  echo thresh_mv_m63 = $&v
end
if budget
  let v = 1e12*mpre_delay
  echo mpre_delay_ps = $&v
end
if mlast ge 7
  * mpre gain (slope over +-50 mV) and compression at +-250 mV (the worse sign)
  let mpre_gain = (pout[3] - pout[1])/100m
  let cpos = 1 - (pout[4] - pout[2])/(mpre_gain*250m)
  let cneg = 1 - (pout[2] - pout[0])/(mpre_gain*250m)
  let mpre_compression = 100*max(cpos, cneg)
  echo mpre_gain = $&mpre_gain
  echo mpre_compression_pct = $&mpre_compression
end
if budget
  let v = 1000*latch_icc
  echo latch_icc_ma = $&v
  let v = 1000*mpre_icc
  echo mpre_icc_ma = $&v
end
if mlast ge 2
  let v = 1000*mpre_icc63
  echo mpre_icc_p63_ma = $&v
end
if budget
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
end
quit 0
.endc
.end
