Crossed corners
===============

The specification holds the lane over ``vcc`` 2.5 V and ``vddl`` 1.2 V, each +-5 %, -40 to 85 C,
and the kit's process corners: MOS tt, ss, ff, sf, fs; resistors, capacitors and HBTs each typ, bcs
or wcs. The four sign-off corners (tt; slow_hot and slow_cold: ss, 2.375 V, 85 / -40 C, wcs
passives and HBTs; fast_cold: ff, 2.625 V, -40 C, bcs) move everything together. This page holds
each block's shortest bench once at the crossings those ranges allow and the sign-off corners do
not: slow devices at the high supply, fast and hot at the low supply, the passives against the
transistors, and the skewed MOS corners where the CML meets the CMOS.

These runs are not part of the sign-off and gate nothing: ``make crossed`` runs them, outside CI.

Run on 2026-12-20 by ``benches/crossed/run.sh`` (the script behind ``make crossed``), on the
tree at commit 42e4a1a; its uncommitted changes then touched only the Makefile and
``signoff/sagmar.toml`` (the model and logic benches), no block and no bench run here.

How they run
------------

``benches/crossed/crossed.toml`` includes the specification's table unchanged, adds the crossings
below as ``[[corner]]`` entries and names the benches; ``benches/crossed/run.sh`` calls
``signoff sim benches/crossed/crossed.toml BENCH --corner NAME`` for each crossing and bench, one
ngspice run at a time, with each run's output in ``build/crossed/NAME/BENCH/``. ``signoff sim``
reads the crossings as it reads the sign-off corners (the corner's MOS, HBT, resistor and capacitor
libraries, temperature, ``vdd`` and ``vddl``) and judges every row of the specification whose
corners it covers: pi_inl, backend_errors, backend_bits, sidedemux_errors and sidedemux_bits hold
at every corner, so they are judged at each crossing. The latch offset row names the four sign-off
corners and eight mismatch samples; at a crossing the latch bench (there the whole
characterisation deck ``benches/latch.sp``, which the sign-off configuration runs as bench
latchchar) runs without mismatch (``--samples 0``: ``signoff sim`` takes 0 samples, or 2 or
more), so its offset figure is the
systematic part only and is set beside the row's limit, not judged. The eye rows name the lane
with extracted latches at the slow corners; the CTLE runs here are the lane bench's calibration
runs (driver, channel, term and CTLE, the CTLE loaded by an estimate of its five latch inputs and
fan-out wire, 160 bits of PRBS-7, each boost code; ``benches/crossed/ctle_cal.py`` calls the lane
bench's own functions), so their eye is set beside the rows' limits (0.45 UI, 100 mVppd) and the
CTLE's design target at the slow corners (0.60 UI, 150 mVppd), not judged.

Every figure is from the schematic netlists of ``analog/`` (no layout is drawn) with ngspice 45 and
the kit's models. Self-heating: the CTLE calibration run turns the npn13G2 self-heating network off
in every cell, as the lane bench does; the block benches run the cells as written, where
``ctle``, ``demux12``, ``div2`` and ``cml2cmos`` carry ``selft=0`` and ``ckbuf``, ``pi``, ``latch``
and ``mpre`` do not (their network is on in the pi and latch benches, as at the sign-off corners).

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 16 5 5 8 10 6 50

   * - name
     - MOS
     - HBT
     - res, cap
     - vcc, vddl
     - temp
     - why
   * - x_slow_cold_hv
     - ss
     - wcs
     - wcs
     - 2.625, 1.26 V
     - -40 C
     - slow devices at the high supply and cold: the largest Vce and Vcb across slow HBTs
   * - x_fast_hot_lv
     - ff
     - bcs
     - bcs
     - 2.375, 1.14 V
     - 85 C
     - fast and hot at the low supply: the most current and the least headroom of fast devices
   * - x_ffmos_slowcml
     - ff
     - wcs
     - wcs
     - 2.625, 1.26 V
     - 85 C
     - fast CMOS sampling the slowest CML (HBTs and passives wcs, hot)
   * - x_ssmos_fastcml
     - ss
     - bcs
     - bcs
     - 2.375, 1.14 V
     - 85 C
     - slow CMOS behind the smallest CML swing (bcs resistors), hot at the low supply
   * - x_sf_cold_lv
     - sf
     - typ
     - typ
     - 2.375, 1.14 V
     - -40 C
     - slow n, fast p, cold at the low supply: CMOS thresholds skewed up against the CML levels
   * - x_fs_hot_lv
     - fs
     - typ
     - typ
     - 2.375, 1.14 V
     - 85 C
     - fast n, slow p, hot at the low supply: thresholds skewed down, slow pull-ups
   * - x_tt_pwcs
     - tt
     - typ
     - wcs
     - 2.5, 1.2 V
     - 25 C
     - the passives alone, high: the largest CML swing and RC
   * - x_tt_pbcs
     - tt
     - typ
     - bcs
     - 2.5, 1.2 V
     - 25 C
     - the passives alone, low: the smallest CML swing

Rows at the crossings
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - row (limit)
     - crossings run
     - result
   * - pi_inl (<= 0.1 UI)
     - all eight
     - met at each: worst of the three outputs 0.022..0.037 UI
   * - backend_errors (0), backend_bits (>= 256)
     - six; x_tt_pwcs and x_tt_pbcs not run (time ran out)
     - 0 errors in 256 bits at each crossing that ran to the end; at x_ssmos_fastcml the bench's
       transient stopped at 20.14 ns ("timestep too small", trouble with ``xdiv2.xqfp``), so
       neither row has a figure there: not measured, which counts as failed (see Failures)
   * - sidedemux_errors (0), sidedemux_bits (>= 128)
     - six; x_tt_pwcs and x_tt_pbcs not run (time ran out)
     - met at each: 0 errors in 144 bits (E0, E1 and M trees, margin offsets -32, 0 and +32 codes), no edge pairing or preset mismatch
   * - latch_offset (<= 12 mV; rows name the sign-off corners)
     - all eight
     - not judged at a crossing; without mismatch the trimmed offsets are 0.03..1.97 mV (data and
       margin paths), the same spread as at the sign-off corners without mismatch (0.03..1.97 mV)
   * - eye_width, eye_height (>= 0.45 UI, >= 100 mVppd; lane with extracted latches)
     - all eight (CTLE calibration runs)
     - not judged (another bench); the widest calibration eye is 0.875 UI and at least
       205 mVppd at every crossing, above the rows' limits and the CTLE's slow-corner
       target (0.60 UI, 150 mVppd); the widest code moves between 2 and 4, and code 0 leaves no
       eye anywhere, as at tt

Figures
-------

Each table gives one run a crossing (``build/crossed/NAME/BENCH/run.log`` and the bench's own log
under it); a figure printed once for each of several outputs is given at its worst. Limits in
brackets are the specification's rows; the ones marked "rule" are the voltage budget of the block
notes (Blocks of the lane: Vcb >= -0.2 V for an npn13G2, an lv MOS drain under 1.32 V, a tail
Vds of at least 0.23 V), which no row of the specification carries.

CTLE calibration eye
~~~~~~~~~~~~~~~~~~~~

.. list-table:: CTLE calibration eye, crossed corners
   :header-rows: 1

   * - figure (limit)
     - x_slow_cold_hv
     - x_fast_hot_lv
     - x_ffmos_slowcml
     - x_ssmos_fastcml
     - x_sf_cold_lv
     - x_fs_hot_lv
     - x_tt_pwcs
     - x_tt_pbcs
   * - boost code (widest eye)
     - 3
     - 4
     - 2
     - 3
     - 4
     - 3
     - 3
     - 4
   * - eye width, UI (>= 0.45)
     - 0.891
     - 0.875
     - 0.891
     - 0.891
     - 0.891
     - 0.891
     - 0.891
     - 0.906
   * - eye height, mVppd (>= 100)
     - 205
     - 326
     - 226
     - 238
     - 247
     - 297
     - 320
     - 249
   * - width UI, height mVppd at boost 0
     - 0.000, 0
     - 0.000, 0
     - 0.000, 0
     - 0.000, 0
     - 0.000, 0
     - 0.000, 0
     - 0.000, 0
     - 0.000, 0
   * - width UI, height mVppd at boost 1
     - 0.547, 62
     - 0.562, 74
     - 0.688, 134
     - 0.562, 74
     - 0.484, 47
     - 0.641, 103
     - 0.641, 113
     - 0.469, 46
   * - width UI, height mVppd at boost 2
     - 0.750, 126
     - 0.766, 147
     - 0.891, 226
     - 0.766, 145
     - 0.688, 100
     - 0.828, 188
     - 0.859, 207
     - 0.688, 99
   * - width UI, height mVppd at boost 3
     - 0.891, 205
     - 0.875, 242
     - 0.859, 335
     - 0.891, 238
     - 0.812, 164
     - 0.891, 297
     - 0.891, 320
     - 0.828, 162
   * - width UI, height mVppd at boost 4
     - 0.875, 255
     - 0.875, 326
     - 0.719, 316
     - 0.859, 320
     - 0.891, 247
     - 0.797, 326
     - 0.766, 345
     - 0.906, 249
   * - width UI, height mVppd at boost 5
     - 0.812, 317
     - 0.828, 360
     - 0.672, 380
     - 0.812, 355
     - 0.859, 304
     - 0.750, 373
     - 0.719, 395
     - 0.859, 299
   * - width UI, height mVppd at boost 6
     - 0.766, 329
     - 0.766, 360
     - 0.594, 381
     - 0.750, 358
     - 0.812, 315
     - 0.688, 378
     - 0.656, 398
     - 0.812, 306
   * - width UI, height mVppd at boost 7
     - 0.609, 316
     - 0.625, 350
     - 0.375, 301
     - 0.625, 349
     - 0.703, 316
     - 0.516, 346
     - 0.484, 359
     - 0.703, 304


Latch and margin path
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: latch bench, crossed corners (no mismatch)
   :header-rows: 1

   * - figure (limit)
     - x_slow_cold_hv
     - x_fast_hot_lv
     - x_ffmos_slowcml
     - x_ssmos_fastcml
     - x_sf_cold_lv
     - x_fs_hot_lv
     - x_tt_pwcs
     - x_tt_pbcs
   * - data offset trimmed, mV (<= 12)
     - 0.22
     - 1.03
     - 0.66
     - 1.03
     - 0.09
     - 0.59
     - 0.03
     - 0.47
   * - margin offset trimmed, mV (<= 12)
     - 0.03
     - 1.34
     - 0.47
     - 1.22
     - 0.03
     - 0.78
     - 1.97
     - 0.47
   * - data, margin trim code
     - -1
     - 0
     - 0
     - 0
     - -1
     - 0
     - -1
     - 0
   * - sensitivity, mV
     - 0.94
     - 1.44
     - 3.31
     - 1.94
     - 0.69
     - 3.19
     - 0.94
     - 1.44
   * - clock-to-sampling, ps
     - 7.1
     - 8.5
     - 9.6
     - 8.9
     - 6.3
     - 9.5
     - 7.1
     - 8.4
   * - trim LSB, mV
     - 1.46
     - 1.63
     - 1.61
     - 1.70
     - 1.53
     - 1.71
     - 1.48
     - 1.55
   * - threshold at +63, mV
     - 198
     - 148
     - 178
     - 146
     - 179
     - 161
     - 182
     - 157
   * - mpre gain
     - 0.880
     - 0.837
     - 0.815
     - 0.833
     - 0.885
     - 0.829
     - 0.868
     - 0.851
   * - mpre delay, ps
     - 13.0
     - 10.1
     - 13.5
     - 10.1
     - 11.3
     - 11.8
     - 12.5
     - 10.6
   * - latch, mpre vcc current, mA
     - 3.95
     - 4.05
     - 4.19
     - 3.92
     - 3.73
     - 3.97
     - 3.97
     - 4.03
   * - latch Vcb min, V (rule >= -0.2)
     - -0.203
     - -0.162
     - -0.197
     - -0.157
     - -0.176
     - -0.169
     - -0.202
     - -0.167
   * - latch Vce max, V
     - 1.179
     - 1.183
     - 1.290
     - 1.198
     - 1.145
     - 1.152
     - 1.152
     - 1.212
   * - latch tail Vds min, V (rule >= 0.23)
     - 0.609
     - 0.636
     - 0.801
     - 0.644
     - 0.404
     - 0.606
     - 0.613
     - 0.632
   * - mpre Vcb min, V (rule >= -0.2)
     - -0.178
     - -0.259
     - -0.298
     - -0.252
     - -0.150
     - -0.271
     - -0.176
     - -0.260
   * - mpre Vce max, V
     - 1.154
     - 1.182
     - 1.291
     - 1.196
     - 1.079
     - 1.152
     - 1.138
     - 1.211

.. list-table:: latch bench, sign-off corners for reference (no mismatch)
   :header-rows: 1

   * - figure (limit)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - data offset trimmed, mV (<= 12)
     - 0.03
     - 0.78
     - 0.03
     - 0.22
   * - margin offset trimmed, mV (<= 12)
     - 1.91
     - 0.97
     - 1.97
     - 0.03
   * - data, margin trim code
     - -1
     - 0
     - -1
     - 2
   * - sensitivity, mV
     - 1.31
     - 5.69
     - 1.19
     - 0.94
   * - clock-to-sampling, ps
     - 7.4
     - 10.4
     - 7.3
     - 5.5
   * - trim LSB, mV
     - 1.52
     - 1.79
     - 1.60
     - 1.25
   * - threshold at +63, mV
     - 170
     - 174
     - 196
     - 168
   * - mpre gain
     - 0.861
     - 0.805
     - 0.876
     - 0.895
   * - mpre delay, ps
     - 11.5
     - 13.6
     - 13.1
     - 9.6
   * - latch, mpre vcc current, mA
     - 4.00
     - 3.81
     - 3.64
     - 4.21
   * - latch Vcb min, V (rule >= -0.2)
     - -0.184
     - -0.173
     - -0.181
     - -0.194
   * - latch Vce max, V
     - 1.187
     - 1.135
     - 1.161
     - 1.235
   * - latch tail Vds min, V (rule >= 0.23)
     - 0.622
     - 0.577
     - 0.378
     - 0.657
   * - mpre Vcb min, V (rule >= -0.2)
     - -0.159
     - -0.279
     - -0.162
     - -0.154
   * - mpre Vce max, V
     - 1.175
     - 1.136
     - 1.126
     - 1.223


Interpolators
~~~~~~~~~~~~~

.. list-table:: interpolator bench, crossed corners
   :header-rows: 1

   * - figure (limit)
     - x_slow_cold_hv
     - x_fast_hot_lv
     - x_ffmos_slowcml
     - x_ssmos_fastcml
     - x_sf_cold_lv
     - x_fs_hot_lv
     - x_tt_pwcs
     - x_tt_pbcs
   * - INL, worst of three, UI (<= 0.1)
     - 0.0330
     - 0.0224
     - 0.0369
     - 0.0251
     - 0.0259
     - 0.0285
     - 0.0292
     - 0.0245
   * - DNL, worst, UI
     - 0.0163
     - 0.0101
     - 0.0178
     - 0.0147
     - 0.0119
     - 0.0147
     - 0.0139
     - 0.0113
   * - ps per code
     - 1.941
     - 1.951
     - 1.936
     - 1.951
     - 1.949
     - 1.943
     - 1.943
     - 1.950
   * - quadrant step, largest, ps
     - 3.40
     - 2.07
     - 2.83
     - 2.52
     - 2.95
     - 2.89
     - 2.57
     - 2.32
   * - shortest half period, ps
     - 59.1
     - 60.4
     - 59.2
     - 60.6
     - 59.7
     - 59.9
     - 59.7
     - 60.1
   * - output swing, least, mVppd
     - 396
     - 329
     - 352
     - 312
     - 363
     - 329
     - 387
     - 341
   * - clock buffer swing, mVppd
     - 362
     - 346
     - 338
     - 333
     - 356
     - 334
     - 359
     - 352
   * - HBT Vcb min, V (rule >= -0.2)
     - -0.175
     - -0.162
     - -0.164
     - -0.146
     - -0.175
     - -0.162
     - -0.178
     - -0.161
   * - HBT Vcb min on steps, V
     - -0.177
     - -0.163
     - -0.168
     - -0.149
     - -0.205
     - -0.162
     - -0.181
     - -0.163
   * - HBT Vce max, V
     - 1.101
     - 1.012
     - 1.169
     - 1.013
     - 1.081
     - 1.001
     - 1.037
     - 1.050
   * - lv drain max, V (rule <= 1.32)
     - 0.901
     - 0.884
     - 0.950
     - 0.915
     - 0.756
     - 0.830
     - 0.841
     - 0.945
   * - lv tail Vds min, V (rule >= 0.23)
     - 0.367
     - 0.341
     - 0.407
     - 0.292
     - 0.287
     - 0.323
     - 0.354
     - 0.357
   * - interpolator current, mA
     - 3.70
     - 3.85
     - 3.92
     - 3.68
     - 3.58
     - 3.75
     - 3.74
     - 3.82


Back end
~~~~~~~~

.. list-table:: back end bench, crossed corners
   :header-rows: 1

   * - figure (limit)
     - x_slow_cold_hv
     - x_fast_hot_lv
     - x_ffmos_slowcml
     - x_ssmos_fastcml
     - x_sf_cold_lv
     - x_fs_hot_lv
     - x_tt_pwcs
     - x_tt_pbcs
   * - errors, bits (0)
     - 0
     - 0
     - 0
     - no figure (stopped)
     - 0
     - 0
     - not run
     - not run
   * - bits compared (>= 256)
     - 256
     - 256
     - 256
     - no figure (stopped)
     - 256
     - 256
     - not run
     - not run
   * - 1 GHz clock duty, %
     - 50.46
     - 45.07
     - 44.27
     - no figure (stopped)
     - 50.44
     - 49.66
     - not run
     - not run
   * - converter vcc current, mA
     - 0.1421
     - 0.1598
     - 0.1483
     - no figure (stopped)
     - 0.1350
     - 0.1428
     - not run
     - not run


Side demultiplexers
~~~~~~~~~~~~~~~~~~~

.. list-table:: side demultiplexer bench, crossed corners
   :header-rows: 1

   * - figure (limit)
     - x_slow_cold_hv
     - x_fast_hot_lv
     - x_ffmos_slowcml
     - x_ssmos_fastcml
     - x_sf_cold_lv
     - x_fs_hot_lv
     - x_tt_pwcs
     - x_tt_pbcs
   * - errors, bits (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run
     - not run
   * - bits compared (>= 128)
     - 144
     - 144
     - 144
     - 144
     - 144
     - 144
     - not run
     - not run
   * - edge pairing mismatches
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run
     - not run
   * - preset mismatches after rst
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - not run
     - not run
   * - demux12 4 GHz level current, mA
     - 3.04
     - 3.13
     - 3.27
     - 3.02
     - 2.85
     - 3.08
     - not run
     - not run
   * - div2 on ck_d current, mA
     - 2.98
     - 3.09
     - 3.23
     - 2.97
     - 2.79
     - 3.03
     - not run
     - not run


Failures and findings
---------------------

Back end bench stopped at x_ssmos_fastcml (backend_errors, backend_bits not measured)
   Figure: none; ngspice stopped the transient at 20.14 ns, "timestep too small ... trouble with
   xdiv2.xqfp" (the 2 -> 1 GHz divider's clock follower), 0.14 ns after ``rst`` released the
   dividers and 0.04 ns after a 2 GHz clock edge. Every other crossing ran the bench to its end with
   0 errors in 256 bits.
   Cause: a numerical stop, the one met when the bench was built (Design notes, "Bench: transient
   stopped at div2's preset cascode node" and "transient stopped in the CML dividers"): the node
   voltages up to the stop are normal (``vbn`` 0.468 V, the preset still being released, the
   clock followers at their levels). The same deck with the largest time step 10 ps instead of
   20 ps (scratch copy of the run, 30 ns) passed the release, and the divider's master output
   crossed upward at 20.39 ns and every 1.000 ns after it. The same deck with 10 ps steps run to
   its end (166 ns, scratch copy, 484 CPU s) read 0 errors in 256 bits by the bench's own post
   script, with a 55.7 % duty of the 1 GHz clock: the circuit works at this crossing, and the
   stop is the simulator's.
   Proposed mend (the back end bench, with div2's owner): run the bench with steps of at most
   10 ps (the scratch run above took 484 s against 330..405 s at 20 ps), or find what
   makes Newton fail at the follower when the preset's release meets a clock edge (the preset's
   kick capacitors move ``x`` and ``y`` at that instant). Until then this crossing is listed, not
   passed: a scratch run with other settings is not the bench.

mpre input pair Vcb below -0.2 V at +250 mV in (rule, no row; design review finding L1)
   Figures (mpre_vcb_min_v, latch bench): -0.298 V at x_ffmos_slowcml, -0.271 V at x_fs_hot_lv,
   -0.260 V at x_tt_pbcs, -0.259 V at x_fast_hot_lv, -0.252 V at x_ssmos_fastcml, -0.178 and
   -0.176 V at x_slow_cold_hv and x_tt_pwcs, -0.150 V at x_sf_cold_lv; at the sign-off corners
   -0.279 V at slow_hot and -0.154..-0.162 V at the others (same bench, no mismatch). A scratch
   copy of the x_ffmos_slowcml run that prints each device's Vcb and the instant of the least:
   the input pair's ``XQ1`` (collector ``out_n``, base ``in_p``), at the first instant of the
   figure's window, where mpre's input still holds +250 mV (the compression test's last input,
   ``in_p`` at vcc - 0.026 V, ``out_n`` at vcc - 0.324 V), threshold 0.
   Cause: the design review's finding L1 (review of the first transistor lane): mpre's output
   low level falls more than 0.2 V under its input's high level at full input swing. L1 names
   slow_cold at threshold +-63; at threshold 0 the hot corners (slow_hot among them) and the bcs
   resistors are the worse ones. Nothing new in the device or its cause; the crossings widen the
   corners that L1's figure must cover.
   Proposed mend (mpre, as L1): move the input pair's bases down by a Vbe with an emitter-follower
   pair so that its collectors can stay at top-level CML, or lower the loads' drop so that the
   output's low level stays within 0.2 V of the input's high level at +-250 mV; mpre's delay
   changes and the lane's margin-path vernier takes it out. For the latch bench: its
   mpre_vcb_min_v is read over the last segment, whose window begins while the +250 mV of the
   compression test is still at the input; its description says "over the last segment" and does
   not name that input.

Latch slave pairs at Vcb -0.203 V (rule, no row)
   Figures (latch_vcb_min_v): -0.203 V at x_slow_cold_hv and -0.202 V at x_tt_pwcs; -0.194 V at
   fast_cold, the worst sign-off corner (no mismatch). The device (scratch print of each Vcb at
   x_slow_cold_hv) is the slave's cross-coupled pair (collector ``q_n``, base ``q_p``) and its data
   pair: their Vcb is minus the slave's single-ended swing.
   Cause: the swing is the tail's mirrored current times the rppd load, so wcs resistors raise
   it (rppd sheet +10 %); the sign-off corners hold wcs resistors only at 2.375 V, where the
   tail's Vds and so its current are least. Not analysed further.
   Proposed mend (latch): size the slave's loads for at most ~190 mV at wcs resistors and 2.625 V
   (about 5 % less), after checking that demux12 still takes the smaller swing at bcs resistors.

Interpolator cascode Vcb on quadrant steps, x_sf_cold_lv (rule, no row)
   Figure: hbt_vcb_min_steps_v -0.205 V at x_sf_cold_lv (-0.149..-0.177 V at the other crossings).
   The same transient as the design review's finding L11 (the cascode on jumps of 15..31 codes at slow_cold,
   -0.224 V): the logic's 4-code limit, not built yet, is that finding's mend; nothing new.

1 GHz clock duty off the converter's range, hot with fast or slow MOS (no row, no error)
   Figures (duty_ck1g_pct, backend bench): 44.3 % at x_ffmos_slowcml and 45.1 % at x_fast_hot_lv,
   against 49.7..50.5 % at the other crossings that ran, and 55.7 % at x_ssmos_fastcml in the
   scratch run with 10 ps steps below; the converter's notes give 47..53 % over
   the sign-off corners. The words are still right (0 errors in 256 bits): the slices and div8
   are master-slave flip-flops on ck1g, and the shorter phase still lasts ~440 ps. Cause not
   analysed: the first inverter's fixed ratio (0.7u against 2u) evens the duty at the sign-off
   corners, and MOS speed at 85 C (ff one way, ss the other) moves the balance of the
   single-ended node it reads. Proposed
   (cml2cmos): a duty figure over ff, ss and hot in the back end bench before the word path is
   tightened; no mend is needed for the rows.

CPU time
--------

CPU time of the runs above (user and system, one core; ``build/crossed/*/*/cpu.txt``):

- backend: 6 runs, 30.0 CPU-minutes (39..405 s a run)
- ctle: 8 runs, 6.3 CPU-minutes (34..56 s a run)
- latch: 12 runs, 15.3 CPU-minutes (62..93 s a run)
- pi: 8 runs, 36.8 CPU-minutes (236..347 s a run)
- sidedemux: 6 runs, 40.1 CPU-minutes (303..514 s a run)
- in all: 40 runs, 128.5 CPU-minutes

The latch runs include the four sign-off corners, run once each without mismatch for the reference
table above (``benches/crossed/run.sh tt slow_hot slow_cold fast_cold -- latch``; ``make crossed`` runs the
crossings only). Besides these, seven scratch runs on copies of the benches' decks (the back end at
x_ssmos_fastcml with 20 ps and 10 ps steps, three latch runs printing each device's Vcb, one
printing the instant of mpre's least Vcb) took 15 CPU-minutes. A whole ``make crossed`` (five
benches at eight crossings, 40 runs) comes to about 155 CPU-minutes on one core at these
figures (per crossing: CTLE 0.8, latch 1.3, pi 4.6, back end 5.8, side demultiplexers 6.7).


Rerun after the repairs
-----------------------

The runs above were made on the tree before mpre's new level plan, the converter's headroom repair
and the interpolator's lower cascode base. Two benches were run again at the crossings on the tree
that carries them (``benches/crossed/run.sh -- latch`` and ``-- backend`` in copies of the tree,
2026-12-20; schematic; the latch without mismatch). The pi, side demultiplexer and CTLE runs were
not repeated; the back end at x_tt_pbcs was not reached (the run was stopped for CPU).

Latch and margin path, new mpre (every npn13G2 of mpre at threshold codes +-63 with +-250 mV in;
the latch's own worst Vcb):

==================  ===================  ===================  ===================  ===============
crossing            mpre worst Vcb (V)   mpre worst Vce (V)   out CM - vcc, min    latch Vcb (V)
==================  ===================  ===================  ===================  ===============
x_slow_cold_hv      -0.126               1.212                -0.204               -0.203
x_fast_hot_lv       -0.127               1.132                -0.166               -0.164
x_ffmos_slowcml     -0.168               1.274                -0.207               -0.201
x_ssmos_fastcml     -0.111               1.152                -0.162               -0.157
x_sf_cold_lv        -0.115               1.125                -0.176               -0.176
x_fs_hot_lv         -0.139               1.121                -0.180               -0.173
x_tt_pwcs           -0.140               1.160                -0.200               -0.202
x_tt_pbcs           -0.116               1.183                -0.167               -0.167
==================  ===================  ===================  ===================  ===============

mpre now keeps Vcb above -0.2 V at every crossing (the first runs read down to -0.298 V at
x_ffmos_slowcml, with +250 mV in at threshold 0). The latch's slave pairs still reach -0.203 V at
x_slow_cold_hv and -0.202 V at x_tt_pwcs (open, signoff/pending crossed_latch_vcb).

Back end with the new converter: 0 errors in 256 bits at x_slow_cold_hv, x_fast_hot_lv,
x_ffmos_slowcml, x_sf_cold_lv, x_fs_hot_lv and x_tt_pwcs; the converters' lowest tail drain
0.295 V (x_sf_cold_lv) to 0.629 V, above the 0.23 V rule at every one; the 1 GHz clock's duty
49.99, 44.32, 43.37, 49.61, 48.78 and 48.03 % in that order (the fast-MOS crossings lower than the
first runs' 44.3 and 45.1 %: open, signoff/pending crossed_cml2cmos_duty). At x_ssmos_fastcml the
deck stopped again at 20.14 ns, "timestep too small" in the 2 -> 1 GHz divider at the preset's
release (open, crossed_backend).
