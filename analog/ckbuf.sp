* ckbuf: clock buffer for the bench's 8 GHz I and Q clocks, feeding the three interpolators.
* Ports: i_p i_n q_p q_n oi_p oi_n oq_p oq_n vbn vcc gnd.
* Each clock input is terminated by 2 x 50 ohm rppd to an on-die common mode (the bench couples the
* clocks in AC), then a limiting npn13G2 pair squares it to a fixed swing, and a second limiting
* pair drives the clock spine. A ~20 ps pole after each pair rounds the edges on purpose: a
* current-steering interpolator is linear only if its inputs' edges last about as long as the phase
* spacing it interpolates (31.25 ps). The second pair limits so that the spine's swing is its
* tail current times its loads, which holds the 8 GHz amplitude inside 0.31..0.40 Vppd over the
* corners; how round the edges are still moves with R x C, and the interpolator's degeneration is
* set to balance that (see its core pairs).
* Current: 2 x (1.0 + 1.2) mA + 0.13 mA input common mode = ~4.5 mA nominal from vcc; the tails
* sit at ~0.7..1 V drains, above the bias line's 0.5 V, and the pi bench measures 4.8..5.6 mA.
* MOS junction areas: the kit's ng-based defaults (as = 0: z1 = 0.34 um outer, z2 = 0.38 um shared).

* One clock channel: termination, limiting stage, spine driver.
.subckt ckbuf_ch in_p in_n out_p out_n vcm vbn vcc gnd
* Termination: rppd 4u x 0.5u (~50 ohm) per side to the common-mode node: 100 ohm differential.
XRtp in_p vcm gnd rppd w=4u l=0.5u
XRtn in_n vcm gnd rppd w=4u l=0.5u
* Pad-to-buffer wire and the first pair's pad metal: ~20 fF a side.
XCwin_p in_p gnd cparasitic c=20f
XCwin_n in_n gnd cparasitic c=20f
* Limiting stage: 1.0 mA (m=10) into rppd 2u x 1.3u (~203 ohm): 0.4 Vppd differential once limited,
* whatever the bench's amplitude. A shared rppd 2u x 0.5u (~99 ohm) above the loads lowers the
* common mode to ~0.2 V under vcc, so the next pair's Vcb stays above -0.2 V at its peaks. The
* tail's rppd 1u x 1.87u (~550 ohm) drops 0.55 V, so the lv tail's drain stays inside 0.23..1.32 V
* at every corner, also while the input's peaks lift the emitters by ~0.1 V.
XQ1p n1n in_p e1 gnd npn13G2 Nx=1
XQ1n n1p in_n e1 gnd npn13G2 Nx=1
XR1c vcc n1c gnd rppd w=2u l=0.5u
XR1p n1c n1p gnd rppd w=2u l=1.3u
XR1n n1c n1n gnd rppd w=2u l=1.3u
XR1t e1 t1 gnd rppd w=1u l=1.87u
XM1t t1 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=10
* First pole: cap_cmim 5u x 5u (~38 fF) across the pair's outputs (~75 fF a side in the differential
* mode) plus ~20 fF of the pairs' own, with 203 ohm: ~19 ps; it slows the second pair's input so
* that pair switches over ~10 ps rather than a few.
XC1 n1p n1n cap_cmim w=5u l=5u
* Spine driver: a pair that limits, with the second pole after it. Degeneration rppd 20u x 0.5u
* (~10 ohm) per emitter plus the Nx=1 device's own ~28 ohm; tail 1.2 mA (m=12) into loads rppd
* 2u x 0.895u (~150 ohm). The first stage's ~0.19 V differential peak drives it several times into
* its tail current, so its swing is I x R and the 8 GHz amplitude stays within 0.31..0.40 Vppd over
* the corners (scratch runs: a linear stage there gave 0.30..0.43, a half-degenerated one 0.26..0.39:
* their gain is a ratio of resistors while the pole after them moves with R x C). A shared rppd
* 4u x 0.5u (~50 ohm) above the loads puts the common mode ~0.15 V under vcc, where the
* interpolators' pairs and cascodes share the headroom. Tail rppd 1u x 1.29u (~400 ohm) drops
* 0.48 V, which keeps the lv tail's drain under 1.32 V at fast_cold.
XQ2p out_n n1p e2p gnd npn13G2 Nx=1
XQ2n out_p n1n e2n gnd npn13G2 Nx=1
XR2ep e2p e2 gnd rppd w=20u l=0.5u
XR2en e2n e2 gnd rppd w=20u l=0.5u
XR2c vcc o2c gnd rppd w=4u l=0.5u
XR2p o2c out_p gnd rppd w=2u l=0.895u
XR2n o2c out_n gnd rppd w=2u l=0.895u
XR2t e2 t2 gnd rppd w=1u l=1.29u
XM2t t2 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=12
* Second pole: 150 ohm with the spine, the six interpolator pairs' bases and cap_cmim
* 3u x 3u (~14 fF) across the outputs: ~130 fF a side, ~20 ps.
XC2 out_p out_n cap_cmim w=3u l=3u
* Estimated clock spine to the three interpolators: ~300 um of Metal3/4 at ~0.2 fF/um a side.
XCsp out_p gnd cparasitic c=60f
XCsn out_n gnd cparasitic c=60f
.ends ckbuf_ch

.subckt ckbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n vbn vcc gnd
Xi i_p i_n oi_p oi_n vcm vbn vcc gnd ckbuf_ch
Xq q_p q_n oq_p oq_n vcm vbn vcc gnd ckbuf_ch
* Input common mode: rppd divider 2.0 kohm / 17.9 kohm from vcc puts vcm ~0.25 V under vcc (0.9 vcc),
* low enough that the limiting pair's Vcb stays above -0.2 V at the input's peaks, for 0.13 mA.
XRcm1 vcc vcm gnd rppd w=0.5u l=3.62u
XRcm2 vcm gnd gnd rppd w=0.5u l=34.8u
* Decoupling of the common mode: cap_cmim 20u x 20u (~0.6 pF).
XCcm vcm gnd cap_cmim w=20u l=20u
.ends ckbuf
