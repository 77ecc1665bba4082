sagmar receive lane: datasheet
==============================

What it is
----------

sagmar is one 16 Gb/s NRZ receive lane on IHP SG13G2: npn13G2 HBT CML for the fast path
(termination, CTLE, clock buffer, three phase interpolators, five latches, the margin threshold
preamp, the CML demultiplexers and dividers) and sg13_lv CMOS for bias switches, control and the
last demultiplexing to 128-bit words at 125 MHz. A bang-bang CDR in the lane's logic steers the data
and edge interpolators. A third interpolator and a margin latch behind a threshold preamp (mpre)
can be stepped away from the trained point in phase and threshold while the link runs, so that
the silicon gives its own bathtubs and shmoos. The logic trains the lane by itself: latch offset
calibration, CDR lock, the margin path's skew and map, and (in the firmware) the CTLE boost choice.

Every figure below names its run and its source. The latch (all five of the lane's latches, with
their trim DACs and local clock buffers) is drawn (layout/latch.py) and every transistor figure
uses its extracted netlist (capacitance only); every other block is its schematic netlist in
``analog/`` with estimated wire loads, with the kit's models. Model figures come from the model on
block runs of those netlists.

Block diagram
-------------

::

   pad_p/n -> term (ESD, 50 ohm a side, vcm 0.7 vcc) -> ctle (2 stages, boost[2:0], mute)
     |-> latch D0 (ck_d), D1 (ck_d inv.) -> demux12 4 GHz -> demux12 2 GHz -> demux12 1 GHz
     |       -> cml2cmos -> cmosdes8 -> data_in[127:0] @ 125 MHz
     |-> latch E0 (ck_e), E1 (ck_e inv.) -> edge trees -> edge_in[127:0]
     |-> mpre (thresh[6:0]) -> latch M (ck_m) -> margin tree -> margin_in[63:0]
   I/Q 8 GHz -> ckbuf -> pi data (I, Q) -> ck_d      codes from the logic (therm, quad)
                      -> pi edge (Q, -I) -> ck_e     = data code + 16 (half a UI)
                      -> pi margin (I, Q) -> ck_m    data code + skew + offset
   div2 on ck_d -> D trees and edge retimers; 4 -> 2 -> 1 GHz chain; div8 -> wclk 125 MHz
   rst_n (chip reset) -> rstsync on ck_d -> preset of the ck_d chain's dividers (CML line)
                      -> rstsync on ck_m (with mrst_n) -> preset of ck_m's divider alone
   iref 100 uA -> bias -> vbn to every tail
   sagmar_ctrl (rtl/): registers, CDR filter, training, margin counter, PRBS-7 checker;
     drives d/e/m_therm, d/e/m_quad, trim_d0..trim_m, thresh, boost, mute, mdiv_rst

Pins
----

Pins of the lane deck's top (``analog/lane.sp``; each block's ports: Block interfaces of the
sagmar lane). The lane top ends at eight 2 Gb/s CML outputs; the last 1:2 stage, the converters
and the deserialisers are judged in the back-end bench.

=======================================  ===================================================
pin                                      what
=======================================  ===================================================
pad_p, pad_n                             line input, DC coupled at the termination's
                                         0.7 x vcc, 100 ohm differential
cki_p/n, ckq_p/n                         8 GHz I and Q clocks into the clock buffer
iref                                     100 uA reference current into the bias block
rst_n                                    the chip's reset pin (CMOS, active low, asynchronous):
                                         every divider preset while low, released through
                                         the retimers
mrst_n                                   the margin divider's preset alone (CMOS, active low,
                                         the logic's mdiv_rst inverted)
pre_d                                    the data chain's CML preset line, out to the back
                                         end's 2 -> 1 GHz divider
boost0..2, mute                          CTLE controls (CMOS)
thd*, qd*, the*, qe*, thm*, qm*          thermometer and quadrant lines of the data, edge and
                                         margin interpolators (CMOS)
trd0_*, trd1_*, tre0_*, tre1_*, trm_*    the five latches' trims, [5] sign (CMOS)
th0..th6                                 the margin threshold DAC, [6] sign (CMOS)
o0_p/n .. o7_p/n                         eight 2 Gb/s data outputs (Block interfaces, Bit order)
vcc, vcc_side, vddl, gnd                 CML supply 2.5 V +-5 % (vcc_side: the edge and margin
                                         first stages, apart for the energy row), CMOS supply
                                         1.2 V +-5 %, ground
=======================================  ===================================================

The logic's pins (module ``sagmar_ctrl``; The lane's logic, Ports): ``clk`` (the 125 MHz word
clock from div8), ``rst_n``, the synchronous register bus (``bus_addr[7:0]``, ``bus_wr``,
``bus_rd``, ``bus_wdata[15:0]``, ``bus_rdata[15:0]``), the word inputs ``data_in[127:0]``,
``edge_in[127:0]``, ``margin_in[63:0]``, and the control outputs to the analog blocks.

Registers
---------

16-bit registers at 8-bit addresses on one clock; the full map with every bit is in The lane's
logic, Register map.

==========  ================================  =====================================================
address     register                          use
==========  ================================  =====================================================
0x00        VERSION                           register map version
0x01        CTRL                              start training, skip calibration, mute, freeze CDR,
                                              start a margin count
0x02        STATUS                            training stage, done, fail and its cause, failing
                                              latch, CDR locked, dividers released
0x03        FAILMASK                          latches whose offset lay beyond the trim range
0x04        BOOST                             CTLE boost code
0x05, 0x06  MOFFSET, THRESH                   margin phase offset (codes) and threshold code
0x07..0x0F  LATENCY, CODE_START, KP, KI,      loop and training settings
            LOCK_WIN, LOCK_TOL, TO_LOCK,
            TO_MAP, MAP_WIN
0x10..0x16  TRIM_D0..TRIM_M, SKEW, MAP        trims and margin skew and map (training writes them)
0x17        SCAN_WORDS                        words a scan point
0x18..0x1C  CODE_D, CODE_M, MPOS, FREQ,       CDR and margin position, frequency offset,
            TRAIN_WORDS                       training length
0x1E        PSAT                              the CDR vote's saturation after lock (reset 63;
                                              the firmware writes 32)
0x20..0x25  CNT_WORDS, MSTAT, CNT_ERR,        margin counter: window, status, errors and bits
            CNT_BITS
0x28..0x2D  PRBS_CTRL, PRBS_STAT, PRBS_ERR,   PRBS-7 checker on the data words
            PRBS_WORDS
==========  ================================  =====================================================

Operating conditions
--------------------

======================  ============================================================
condition               range
======================  ============================================================
data rate               16 Gb/s NRZ (UI 62.5 ps); 8 GHz I/Q clocks, 2 UI a clock period
vcc                     2.5 V +-5 % (2.375 .. 2.625 V)
vddl                    1.2 V +-5 % (1.14 .. 1.26 V)
temperature             -40 .. 85 C
channel                 the project's RLGC channel, 14 dB loss at 8 GHz (doc/channel_loss.png)
input                   800 mVppd at the transmitter, 25 ps edges, DC coupled at the
                        termination's common mode
frequency offset        +-200 ppm (logic bench, model)
======================  ============================================================

Sign-off corners: tt (2.5 V, 25 C); slow_hot (ss MOS, wcs HBT and passives, 2.375 V, 85 C);
slow_cold (the same at -40 C); fast_cold (ff, bcs, 2.625 V, -40 C). Crossed corners (slow and
cold, fast and hot at low supply, passives against transistors) were run outside sign-off:
Crossed corners of the sagmar lane.

Results at every corner
-----------------------

From the clean-clone CI run of commit 6988866 (``bash .ci/run``, 20 Dec 2026), SIGNOFF OPEN with
only pending items failing: the lane before the drawn latch, the CTLE's new level plan and the
chip reset. The clean-clone CI run of commit 8b7a316 (21 Dec 2026), with all three, is summed up in
the README's Results (every lane row met at every corner on the extracted latch: 0 errors in 192
bits, CTLE-output eye 0.813..0.859 UI and 165..314 mVppd, timing margin 0.696..0.729 UI); this
table is not yet redrawn from it. "Schematic" is the transistor lane or block bench on the schematic
netlists; "model" is the model program with the firmware on that corner's block runs.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - source
     - bench
   * - PRBS-7 errors (0) in bits counted (>= 127)
     - 0 in 192
     - 0 in 192
     - 0 in 192
     - 0 in 184
     - schematic
     - lane
   * - margin latch at its code (0), of 24
     - 0
     - 0
     - 0
     - 0
     - schematic
     - lane
   * - margin latch half a UI on (>= 1), of 64
     - 8
     - 32
     - 3
     - 9 of 63
     - schematic
     - lane
   * - CTLE-output eye (>= 0.45 UI, >= 100 mVppd)
     - 0.813 UI, 351 mV
     - 0.875 UI, 330 mV
     - 0.891 UI, 203 mV
     - 0.859 UI, 284 mV
     - schematic
     - lane
   * - model eye against transistors, width / height error (<= 20 %)
     - 1.0 / 3.9 %
     - 2.9 / 4.5 %
     - 1.1 / 1.0 %
     - 0.7 / 4.4 %
     - model and schematic
     - lane
   * - trained boost, data code, margin code
     - 5, 49, 53
     - 3, 13, 22
     - 3, 14, 20
     - 6, 50, 54
     - model
     - lane
   * - timing margin at 1e-12 (>= 0.2 UI)
     - 0.691
     - 0.723
     - 0.651
     - 0.752
     - model
     - model
   * - jitter tolerance at 1 MHz (>= 1 UIpp)
     - 1.4
     - 1.5
     - 1.6
     - 1.5
     - model
     - model
   * - jitter tolerance at 20 MHz (>= 0.1 UIpp)
     - 0.58
     - 0.62
     - 0.62
     - 0.60
     - model
     - model
   * - training time (<= 50 us)
     - 36.1
     - 31.1
     - 37.4
     - 32.5
     - model
     - model
   * - interpolator INL, worst of three (<= 0.1 UI)
     - 0.026
     - 0.038
     - 0.036
     - 0.030
     - schematic
     - pi
   * - latch offset after trim, worst of 8 samples (<= 12 mV)
     - 3.03
     - 1.97
     - 1.97
     - 1.34
     - schematic
     - latch
   * - back end errors (0) in bits (>= 256)
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - schematic
     - backend
   * - side demux errors (0) in bits (>= 128)
     - 0 in 144
     - 0 in 144
     - 0 in 144
     - 0 in 144
     - schematic
     - sidedemux
   * - energy, pad to 16-bit word (<= 16 pJ/bit)
     - 10.94
     - 
     - 
     - 
     - schematic
     - lane

Logic (no analog corner): logic bench 13 cases, 0 failures; reset test 0 outputs unknown after
reset (Icarus). The flow's rows (setup and hold slack of the routed logic, routing violations)
are listed in signoff/pending until the logic has been through the flow.

Power
-----

At tt, from the same run's lane bench (schematic; mean currents over the counted window):

.. list-table::
   :header-rows: 1

   * - part
     - current
     - power
   * - lane run, vcc: term, CTLE, clock buffer, three interpolators, five latches, mpre, the D0 and D1 trees to 2 Gb/s, their dividers, bias
     - 62.65 mA
     - 156.6 mW
   * - lane run, vddl: control lines
     - 0.015 mA
     - 0.02 mW
   * - edge and margin first stages (a supply of their own)
     - 18.63 mA
     - 46.6 mW
   * - last CML 1:2 stage: 8 demux12 at 1 GHz, its divider, the reference
     - 7.38 mA
     - 18.5 mW
   * - whole lane: adds the side trees' further stages, 41 converters, 40 cmosdes8 slices and div8, each scaled from one in its own deck
     - 
     - 19.05 pJ/bit x 16 Gb/s = 305 mW

Energy per bit from the pad to the 16-bit word (the lane run's vcc and vddl and the last stage):
10.94 pJ/bit (row: at most 16). The whole lane with its edge and margin trees, converters and
deserialisers: 19.05 pJ/bit (stretch row: at most 16, not met; signoff/pending).

Single blocks at tt from their benches: clock buffer 5.22 mA and each interpolator 3.78 mA (pi
bench, same run); the data latch 3.97 mA and mpre 0.86 mA (the latch bench's whole deck at tt,
clean-clone run of commit 1c86b3b, sample 1).

Margins
-------

- Timing margin at an estimated 1e-12 (row: 0.2 UI), the worst of seeds 1..4 of the model's
  margin-latch bathtub counted with RJ on (4096 bits a point) and both arms fitted on the Q scale:
  0.375 / 0.126 / 0.529 / 0.473 UI at tt / slow_hot / slow_cold / fast_cold on the two-word CDR
  (bench model, 21 Dec 2026, schematic; slow_hot missed, signoff/pending). The fitted RJ (up to
  3.7 ps) is the CDR's bounded dither and the pattern's spread seen as Gaussian, so the
  extrapolation is pessimistic; the last error-free codes with RJ 0.5 ps assumed read 0.56 .. 0.68
  UI.
- Jitter tolerance with 200 ppm: 1.4 .. 1.6 UIpp at 1 MHz (row 1.0), 0.58 .. 0.62 UIpp at
  20 MHz (row 0.1), model.
- CTLE-output eye: at least 0.81 UI and 203 mVppd at every corner against 0.45 UI and 100 mVppd,
  schematic (the slow corners bind, on extracted latches once drawn).
- Latch offset after trim: 3.03 mV worst of 32 samples against 12 mV; the trim codes used reach
  -19 .. +15 of +-31 (slow_hot).

Assumptions
-----------

- Bits simulated: the transistor lane counts 128..136 bits after settling (PRBS-7, 194 sent) at
  each corner, the back end 256 and the side demultiplexers 144. A short run proves no low error
  rate; the rates at 1e-12 are estimates from the model.
- Noise and jitter in the model: random jitter 0.5 ps rms on every sampling instant from a seeded
  generator; deterministic jitter from the block runs (pulse responses at every boost code,
  interpolator code-to-phase tables, duty error, latch figures). The transistor lane runs with no
  noise and no mismatch; the latch bench's 8 samples a corner carry the kit's mismatch.
- The npn13G2 self-heating network is off in the lane figures; at slow_hot it moves the CTLE by
  0.18 dB and the latch's clock-to-sampling delay by +0.51 ps (``make selfheat``).
- Wires are the netlists' estimates (about 0.1 fF/um) until the lane is drawn.
- The model's pipeline latency (one word clock) is the design's count, not measured on the back
  end's transistors.

Known limits
------------

Each is a row of signoff/pending, with its figures:

- the layout is not drawn: the eye rows hold on the schematic only (layout_latch_mpre);
- the logic has not been through the flow (flow and the three flow rows);
- the CTLE at 800 mVppd held at low frequency puts its pairs beyond the voltage budget (Vcb down
  to -0.416 V) (review_L9);
- the bias line needs ~1 us to settle under the lane's tail gates (review_L14);
- the dividers' preset stops the divider chain that makes the logic's own word clock
  (divider_preset_clock);
- at lock the data code dithers over up to 5 codes (the worst of seeds 1..4 at each corner, the
  two-word CDR) against the plan's +-1 code (cdr_dither);
- at crossed corners: the back-end deck's simulator stop at one crossing, the latch slave Vcb of
  -0.203 V at two, the 1 GHz converter's duty of 43.4..44.3 % at the fast-MOS crossings;
- the whole-lane energy is 19.05 pJ/bit against 16.
