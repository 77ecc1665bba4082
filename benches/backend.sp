* backend: last CML 1:2 stage, CML-to-CMOS converters, CMOS 1:8 and word clock, 2 Gb/s to 16-bit words
*
* What runs: a 2 Gb/s PRBS-7 CML stream (standing for a 2 GHz-level demux12 output) and a 2 GHz
* CML clock; div2 (itail 0.75 mA) makes 1 GHz from the clock; demux12 (itail 0.75 mA) on the
* divider's master output splits the stream into two 1 Gb/s streams (q0 the earlier bit); three
* cml2cmos convert both streams and the 1 GHz clock (taken inverted, so ck1g rises half a bit
* after the streams change); div8 makes the 125 MHz word clock from ck1g; two cmosdes8 slices
* give 8 bits each, 16 bits a word. benches/backend_post.py reads backend.txt, samples the word
* registers after each wclk edge, rebuilds the stream and prints errors and bits.
*
* The divider's master output toggles after the clock's falling edges, half a 2 Gb/s bit away from
* the stream's changes (which follow the rising edges), so demux12 samples mid-bit.
*
* Bench sources: the stream from benches/backend_stim.inc (made by benches/gen_backend_stim.py)
* behind 770 ohm a side (the load of a 2 GHz-level demux12 latch: ~0.17 V at ~0.22 mA, as demux12
* describes itself), 50 ps ramps; the clock behind 50 ohm with 30 ps edges; rst (div2 and div8) a
* CMOS level behind 300 ohm with a 50 ps falling edge; the 100 uA reference from vcc into bias.
* The converters have supply sources of their own, for their current.

* The converters' tail operating point: a fourth converter takes the lowest common mode of
* top-level CML (vcc - 0.25 V, 300 mVppd, a 1 GHz square from the bench behind 770 ohm a side);
* the post script prints the lowest tail drain of each converter over the counted words.
*
* Power-up: supplies and the reference ramp from 0 in 2 ns and the transient starts from all nodes
* at 0 (uic), with no DC operating point (the whole deck's operating point does not converge at
* every corner, see the design notes); rst holds both dividers until 20 ns, while the 100 uA
* reference charges the bias line's decoupling (vbn is within ~10 % of its value after ~14 ns at
* slow_hot). The supplies are the corner's: vdd and vddl come from the run's parameters.
vcc vcc 0 PWL(0 0 2n {vdd})
vccc vccc 0 PWL(0 0 2n {vdd})
vddl vddl 0 PWL(0 0 2n {vddl})
vddlc vddlc 0 PWL(0 0 2n {vddl})
iref vcc iref PWL(0 0 2n 100u)
xbias iref vbn vcc 0 bias

* ---- bench sources
.include backend_stim.inc
rd_p sd_p d_p 770
rd_n sd_n d_n 770
* 2 GHz clock, CML levels relative to vcc: high vcc, low vcc - 0.175 V a side
vck_p sck_p vcc PULSE(-0.175 0 100p 30p 30p 220p 500p)
vck_n sck_n vcc PULSE(0 -0.175 100p 30p 30p 220p 500p)
rck_p sck_p ck_p 50
rck_n sck_n ck_n 50
* rst: follows vddl up, high until 20 ns, then falls with a 50 ps edge
vrst srst 0 PWL(0 0 2n {vddl} 20n {vddl} 20.05n 0)
rrst srst rst 300
* wire of the rst line to the two dividers (~200 um)
xcwrst rst 0 cparasitic c=20f

* ---- last CML stage: 2 -> 1 GHz divider and the 1:2 demultiplexer on its master output
xdiv2 ck_p ck_n rst c1m_p c1m_n c1s_p c1s_n vbn vcc vddl 0 div2 itail=0.75m
xdmx d_p d_n c1m_p c1m_n q0_p q0_n q1_p q1_n vbn vcc 0 demux12 itail=0.75m
* 1 GHz master line: demux12 clock and the clock converter (~100 um)
xcw1 c1m_p 0 cparasitic c=10f
xcw2 c1m_n 0 cparasitic c=10f
* 1 GHz slave output: in the lane it clocks other trees; here its spine (~300 um) alone
xcw3 c1s_p 0 cparasitic c=30f
xcw4 c1s_n 0 cparasitic c=30f
* demux12 outputs to the converters (~50 um)
xcw5 q0_p 0 cparasitic c=5f
xcw6 q0_n 0 cparasitic c=5f
xcw7 q1_p 0 cparasitic c=5f
xcw8 q1_n 0 cparasitic c=5f

* ---- converters: both streams and the 1 GHz clock (inverted: ck1g rises on c1m's falling edge)
xcva q0_p q0_n da vbn vccc vddlc 0 cml2cmos
xcvb q1_p q1_n db vbn vccc vddlc 0 cml2cmos
xcvc c1m_n c1m_p ck1g vbn vccc vddlc 0 cml2cmos
* converter at the lowest input common mode, on the main supplies: a 1 GHz square, 150 mV a side
vl_p sl_p vcc PULSE(-0.325 -0.175 1n 50p 50p 450p 1n)
vl_n sl_n vcc PULSE(-0.175 -0.325 1n 50p 50p 450p 1n)
rl_p sl_p l_p 770
rl_n sl_n l_n 770
xcvl l_p l_n dl vbn vcc vddl 0 cml2cmos
xcwl dl 0 cparasitic c=14f
* converter outputs to the slices (~100 um); ck1g runs to both slices and div8 (~200 um)
xcw9 da 0 cparasitic c=10f
xcw10 db 0 cparasitic c=10f
xcw11 ck1g 0 cparasitic c=20f

* ---- word clock and the two deserialiser slices
xdiv8 ck1g rst wclk vddl 0 div8
xsla da ck1g wclk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vddl 0 cmosdes8
xslb db ck1g wclk qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vddl 0 cmosdes8
* wclk: the two slices, ~300 um of spine and the logic's clock input (~30 fF of gates)
xcw12 wclk 0 cparasitic c=60f
* each word bit runs ~50 um to the logic's input (its gate included)
xcqa0 qa0 0 cparasitic c=7f
xcqa1 qa1 0 cparasitic c=7f
xcqa2 qa2 0 cparasitic c=7f
xcqa3 qa3 0 cparasitic c=7f
xcqa4 qa4 0 cparasitic c=7f
xcqa5 qa5 0 cparasitic c=7f
xcqa6 qa6 0 cparasitic c=7f
xcqa7 qa7 0 cparasitic c=7f
xcqb0 qb0 0 cparasitic c=7f
xcqb1 qb1 0 cparasitic c=7f
xcqb2 qb2 0 cparasitic c=7f
xcqb3 qb3 0 cparasitic c=7f
xcqb4 qb4 0 cparasitic c=7f
xcqb5 qb5 0 cparasitic c=7f
xcqb6 qb6 0 cparasitic c=7f
xcqb7 qb7 0 cparasitic c=7f

* 166 ns: 18 word-clock edges after rst and the sample delay (see the stimulus generator's word
* counts); steps <= 20 ps and Gear integration (with longer steps, or the trapezoidal rule, the
* transient stopped in the CML divider at some corners, see the design notes)
.option method=gear
.tran 20p 166n 0 20p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata backend.txt v(wclk) v(ck1g) v(vddl) i(vccc) v(xcva.tl) v(xcvb.tl) v(xcvc.tl) v(xcvl.tl) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
.endc
