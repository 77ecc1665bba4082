* back-end bench

* supplies, reference
vcc vcc 0 PWL(0 0 2n {vdd})
vccc vccc 0 PWL(0 0 2n {vdd})
vddl vddl 0 PWL(0 0 2n {vddl})
vddlc vddlc 0 PWL(0 0 2n {vddl})
iref vcc iref PWL(0 0 2n 100u)
xbias iref vbn vcc 0 bias

* stream and clock
.include backend_stim.inc
rd_p sd_p d_p 770
rd_n sd_n d_n 770
* 8 ghz clock as the data interpolator gives it: ~25 ps edges, vcc and vcc - 0.175 v a side, ~113 ohm
* rising crossings at 40 ps + k x 125 ps
vck_p sck_p vcc SIN(-0.0875 0.0875 8g 0 0 -115.2)
vck_n sck_n vcc SIN(-0.0875 0.0875 8g 0 0 64.8)
rck_p sck_p ck_p 113
rck_n sck_n ck_n 113
* the chip's reset pin: low from power-up, released at 20 ns through the pad's ~300 ohm
vrst srst_n 0 PWL(0 0 20n 0 20.1n {vddl})
rrst srst_n rst_n 300
* ~300 um to the retimer and div8
xcwrst rst_n 0 cparasitic c=30f

* divider chain
xsync ck_p ck_n vcc vddl rst_n vddl rq_p rq_n pre vbn vcc vddl 0 rstsync nd=20
xcwq1 rq_p 0 cparasitic c=10f
xcwq2 rq_n 0 cparasitic c=10f
* matched preset wires, ~200 um each
xcwp1 pre 0 cparasitic c=20f
xcwp2 pre 0 cparasitic c=20f
xcwp3 pre 0 cparasitic c=20f
xdvd ck_p ck_n pre c4m_p c4m_n c4s_p c4s_n vbn vcc vddl 0 div2 itail=3m
xd42 c4m_n c4m_p pre c2m_p c2m_n c2s_p c2s_n vbn vcc vddl 0 div2 itail=1.5m
* 4 ghz lines with the first demux level's clock inputs
xcw4a c4m_p 0 cparasitic c=40f
xcw4b c4m_n 0 cparasitic c=40f
xcw4c c4s_p 0 cparasitic c=40f
xcw4d c4s_n 0 cparasitic c=40f
* 2 ghz line: four clock inputs, ~200 um
xcw2a c2s_p 0 cparasitic c=40f
xcw2b c2s_n 0 cparasitic c=40f

* last cml stage
xdiv2 c2m_n c2m_p pre c1m_p c1m_n c1s_p c1s_n vbn vcc vddl 0 div2 itail=0.75m
xdmx d_p d_n c1m_p c1m_n q0_p q0_n q1_p q1_n vbn vcc 0 demux12 itail=0.75m
* 1 ghz master line, ~100 um
xcw1 c1m_p 0 cparasitic c=10f
xcw2 c1m_n 0 cparasitic c=10f
* 1 ghz slave spine, ~300 um
xcw3 c1s_p 0 cparasitic c=30f
xcw4 c1s_n 0 cparasitic c=30f
* to the converters, ~50 um
xcw5 q0_p 0 cparasitic c=5f
xcw6 q0_n 0 cparasitic c=5f
xcw7 q1_p 0 cparasitic c=5f
xcw8 q1_n 0 cparasitic c=5f

* converters
* the 1 ghz clock taken inverted: ck1g rises on c1m's falling edge
xcva q0_p q0_n da vbn vccc vddlc 0 cml2cmos
xcvb q1_p q1_n db vbn vccc vddlc 0 cml2cmos
xcvc c1m_n c1m_p ck1g vbn vccc vddlc 0 cml2cmos
* converter at the lowest common mode
vl_p sl_p vcc PULSE(-0.325 -0.175 1n 50p 50p 450p 1n)
vl_n sl_n vcc PULSE(-0.175 -0.325 1n 50p 50p 450p 1n)
rl_p sl_p l_p 770
rl_n sl_n l_n 770
xcvl l_p l_n dl vbn vcc vddl 0 cml2cmos
xcwl dl 0 cparasitic c=14f
* to the slices ~100 um, ck1g ~200 um
xcw9 da 0 cparasitic c=10f
xcw10 db 0 cparasitic c=10f
xcw11 ck1g 0 cparasitic c=20f

* word clock, slices
xdiv8 ck1g rst_n wclk vddl 0 div8
xsla da ck1g wclk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vddl 0 cmosdes8
xslb db ck1g wclk qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vddl 0 cmosdes8
* wclk spine and the logic's clock input
xcw12 wclk 0 cparasitic c=60f
* word bits, ~50 um and a gate each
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

* run
* 17 word clocks after the release; gear and 10 ps steps keep the dividers running at every corner
* (20 ps stopped at the release at tt, "timestep too small" in the retimer)
* 1 nS from every net to ground: fast_cold stopped at 136 ns without it, "timestep too small"
* klu: the same figures at tt, half the solver's time
.option method=gear rshunt=1e9 klu
.tran 10p 174n 0 10p uic

* the run, the stress envelopes of div2 and rstsync, the waves
.include backend_control.inc
