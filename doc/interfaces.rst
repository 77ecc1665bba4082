Block interfaces of the sagmar lane
===================================

Every leaf block is one ``.subckt`` in ``analog/NAME.sp``, with its ports in exactly the order
below. The lane top ``analog/lane.sp`` and every bench instantiate the blocks by these orders.
Buses are written out bit by bit, least significant bit first (``trim0 .. trim5``).

Supplies and levels
-------------------

``vcc``
   CML supply, 2.5 V +-5 %, the ``{vdd}`` of every bench.
``vddl``
   CMOS supply, 1.2 V +-5 %, the ``{vddl}`` of every bench.
``gnd``
   Ground and substrate (every ``bn`` and MOS bulk of an NMOS goes here).
``vbn``
   Tail bias line from ``bias``: the gate of a diode-connected
   ``sg13_lv_nmos w=10u l=0.5u ng=2`` that carries 100 uA. A tail of N x 100 uA is the same device
   with ``m=N`` (measured: 0.86..0.90 mA for m=10 at Vds = 0.23 V, 1.0 mA at 0.5 V, over the four
   corners). Tails keep Vds >= 0.23 V at slow_cold.

CML ports (data, clocks between blocks) are at the *top level*: collector loads to ``vcc``,
common mode from vcc - 0.25 V to vcc - 0.08 V, 300 to 400 mVppd differential. Every CML input
takes that level and shifts it inside (emitter followers) where its circuit needs a lower one.

CMOS control ports (``therm*``, ``quad*``, ``trim*``, ``thresh*``, ``boost*``, ``mute``,
``mrst_n``) swing 0 to ``vddl``; they come from the logic's registers at 125 MHz and are static for
at least one word clock. ``rst_n`` (0 to ``vddl``) is the chip's reset pin, asynchronous, through
the pad's input buffer (edges of ~0.1 ns). No ``sg13_lv`` device sees more than 1.32 V across any two terminals; where
``vcc`` reaches a gate or drain of a low-voltage device, levels are shifted first or an
``sg13_hv`` device takes it.

Ports
-----

===========  ==========================================================================================
cell         ports, in order
===========  ==========================================================================================
bias         ``iref vbn vcc gnd``
             (iref: the bench's 100 uA sinks from vcc through the block's diode; vbn out)
term         ``pad_p pad_n out_p out_n vcm vcc gnd``
             (ESD diodes and pad metal on the pads, 50 ohm rppd per side from pad to vcm,
             vcm made on die and decoupled by cap_cmim; out_p/out_n = the pads after the series
             metal, towards the CTLE)
ctle         ``in_p in_n out_p out_n boost0 boost1 boost2 mute vbn vcc vddl gnd``
ckbuf        ``i_p i_n q_p q_n oi_p oi_n oq_p oq_n vbn vcc gnd``
             (100 ohm differential termination on each input; one buffered I/Q pair that feeds the
             three interpolators over estimated wire loads)
pi           ``a_p a_n b_p b_n therm0 .. therm15 quad0 quad1 ck_p ck_n vbn vcc vddl gnd``
latch        ``d_p d_n ck_p ck_n trim0 .. trim5 q_p q_n vbn vcc vddl gnd``
             (trim5 is the sign, trim0..trim4 the magnitude; samples d on the rising edge of
             ck_p - ck_n, q holds for one clock period)
mpre         ``in_p in_n thresh0 .. thresh6 out_p out_n vbn vcc vddl gnd``
             (thresh6 is the sign, thresh0..thresh5 the magnitude)
demux12      ``d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n vbn vcc gnd``, parameter ``itail``
div2         ``ck_p ck_n pre m_p m_n s_p s_n vbn vcc vddl gnd``, parameter ``itail``
             (pre: single-ended CML preset line from rstsync; pre at vcc presets the divider,
             m_p - m_n low and s_p - s_n low, with or without a clock; at vcc - 0.4 V it toggles on
             rising edges of ck_p - ck_n)
rstsync      ``ck_p ck_n d_p d_n rn1 rn2 q_p q_n pre vbn vcc vddl gnd``, parameter ``nd``
             (rn1 or rn2 low, CMOS: q_p - q_n low and pre at vcc at once, clock or none; both
             high: q takes d on rising edges of ck_p - ck_n through two flip-flops, and q high pulls
             pre to vcc - 0.4 V; d is CML (d_p = vcc, d_n = vddl is a constant one); nd fingers of
             ~55 uA drive pre, 20 for three dividers and ~60 fF of wire)
cml2cmos     ``in_p in_n out vbn vcc vddl gnd``
cmosdes8     ``d ck1g wclk q0 q1 q2 q3 q4 q5 q6 q7 vddl gnd``
div8         ``ck1g rst_n wclk vddl gnd``
             (rst_n low holds the counter, wclk low; its clock is stopped then by the preset
             dividers, so the pin's release reaches it before its first clock edge)
===========  ==========================================================================================

Reset ports of the lane
-----------------------

``rst_n``
   The chip's reset pin (CMOS, active low, asynchronous). Low holds every CML divider's preset at
   once through the two retimers (with or without clocks) and div8's counter; the logic's
   registers take the same pin. Its release reaches the data dividers two or three ``ck_d``
   periods later (the first retimer's flip-flops) and the margin divider exactly two ``ck_m``
   periods after that; div8's counter is let go at once and waits for the 1 GHz clock.
``mrst_n``
   The logic's margin divider preset (CMOS, active low, from a register on the word clock). Low for
   at least one word clock presets the margin divider alone (``xdvm``); its release is retimed on
   ``ck_m`` (two or three periods) and the margin divider then starts in either phase, which the
   logic's margin map finds again. The ck_d chain, the 1 GHz divider and div8 never see it. The
   logic holds it high (inactive) out of its reset and at all other times. The logic's own port
   is ``mdiv_rst`` (high presets, sagmar_ctrl): the chip joins the two through an inverter that
   no netlist of this tree draws yet (signoff/pending, mrst_polarity).
``pre_d``
   The data chain's preset line (CML, ``vcc`` presets), from the lane to the back end's
   2 -> 1 GHz divider, over a wire equal to each divider's in the lane (~200 um).

Interpolator code
-----------------

An interpolator code c runs 0..63 over one 8 GHz period (2 UI, 1.953 ps a code). With
q = c div 16 and t = c mod 16 the logic drives:

=====  =================  ==================  ============================
q      weight on a side   weight on b side    lines
=====  =================  ==================  ============================
0      +a: 16 - t         +b: t               n = t,      quad1 = 0, quad0 = 0
1      -a: t              +b: 16 - t          n = 16 - t, quad1 = 0, quad0 = 1
2      -a: 16 - t         -b: t               n = t,      quad1 = 1, quad0 = 1
3      +a: t              -b: 16 - t          n = 16 - t, quad1 = 1, quad0 = 0
=====  =================  ==================  ============================

``therm0 .. therm(n-1)`` high steer n cells to the b side; the rest stay on the a side.
``quad0`` high inverts the a side, ``quad1`` high inverts the b side. At every quadrant boundary
(15 to 16, 31 to 32, 47 to 48, 63 to 0) the side whose sign flips carries zero weight.
The data slice takes a = I, b = Q; the edge slice is the same cell on a = Q, b = -I, so its code
equals the data code + 16; the margin slice takes a = I, b = Q.

Bit order of the lane's outputs
-------------------------------

A demux12 passes the earlier of each two input bits to ``q0`` (sampled at the falling edge of its
clock) and the later to ``q1`` (sampled at the rising edge); both change together after the rising
edge. D0 takes the even bits of the lane, D1 the odd ones, and each tree splits its latch's stream
twice, so the eight 2 Gb/s outputs of the lane deck carry, of each word of eight bits in the order
sent (word boundaries set by the dividers' common preset):

=======  ====  ====  ====  ====  ====  ====  ====  ====
output   o0    o1    o2    o3    o4    o5    o6    o7
bit      0     4     2     6     1     5     3     7
=======  ====  ====  ====  ====  ====  ====  ====  ====

The lane bench counts every bit against this place (a swapped or slipped output is an error).

The logic's register map
------------------------

The register bus of the lane's logic (16-bit registers, 8-bit addresses, synchronous to the word
clock) is written out in the lane's logic, Register map; firmware/sagmar_regs.h carries its
addresses. VERSION reads 0x0002 since three changes to the map: MAP holds 120..135 (a bus write
outside is clamped; the margin counter compares no other bit maps), PRBS_CTRL[1] selects the
checker's self-test word (zeros, with bit 0 inverted by PRBS_CTRL[3]) instead of a generator, and a
margin count window ends when its clean words reach CNT_WORDS as it reads then. PSAT (0x1E, RW
[5:0], reset 63: the CDR's vote saturation after training's lock stage, which the firmware sets to
32) was added later without a change of VERSION (raising it cost cells the logic's budget did not
have); a logic without it reads 0 at 0x1E, so a read of PSAT tells them apart.
