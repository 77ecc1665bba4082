* lane: the receive lane, pads to eight 2 Gb/s streams, as the lane deck runs it
.subckt lane pad_p pad_n cki_p cki_n ckq_p ckq_n iref rst_n mrst_n pre_d
+ boost0 boost1 boost2 mute
+ thd0 thd1 thd2 thd3 thd4 thd5 thd6 thd7 thd8 thd9 thd10 thd11 thd12 thd13 thd14 thd15 qd0 qd1
+ the0 the1 the2 the3 the4 the5 the6 the7 the8 the9 the10 the11 the12 the13 the14 the15 qe0 qe1
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 qm0 qm1
+ trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5
+ tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5
+ trm_0 trm_1 trm_2 trm_3 trm_4 trm_5 th0 th1 th2 th3 th4 th5 th6
+ o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n o5_p o5_n o6_p o6_n o7_p o7_n
+ vcc vddl vcc_side gnd

* bias, front end
xbias iref vbn vcc gnd bias
xterm pad_p pad_n rx_p rx_n vcm vcc gnd term
xctle rx_p rx_n ct_p ct_n boost0 boost1 boost2 mute vbn vcc vddl gnd ctle
* estimated wires
xwct_p ct_p gnd cparasitic c=20f
xwct_n ct_n gnd cparasitic c=20f

* clocks
xckbuf cki_p cki_n ckq_p ckq_n oi_p oi_n oq_p oq_n vbn vcc gnd ckbuf
xpid oi_p oi_n oq_p oq_n thd0 thd1 thd2 thd3 thd4 thd5 thd6 thd7 thd8 thd9 thd10 thd11 thd12 thd13 thd14 thd15
+ qd0 qd1 ckd_p ckd_n vbn vcc vddl gnd pi
xpie oq_p oq_n oi_n oi_p the0 the1 the2 the3 the4 the5 the6 the7 the8 the9 the10 the11 the12 the13 the14 the15
+ qe0 qe1 cke_p cke_n vbn vcc vddl gnd pi
xpim oi_p oi_n oq_p oq_n thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15
+ qm0 qm1 ckm_p ckm_n vbn vcc vddl gnd pi

* latches
* d1 and e1 on their slice's inverted clock
xd0 ct_p ct_n ckd_p ckd_n trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 d0_p d0_n vbn vcc vddl gnd latch
xd1 ct_p ct_n ckd_n ckd_p trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 d1_p d1_n vbn vcc vddl gnd latch
xe0 ct_p ct_n cke_p cke_n tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 e0_p e0_n vbn vcc vddl gnd latch
xe1 ct_p ct_n cke_n cke_p tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5 e1_p e1_n vbn vcc vddl gnd latch
xmpre ct_p ct_n th0 th1 th2 th3 th4 th5 th6 mp_p mp_n vbn vcc vddl gnd mpre
xm mp_p mp_n ckm_p ckm_n trm_0 trm_1 trm_2 trm_3 trm_4 trm_5 m_p m_n vbn vcc vddl gnd latch
* estimated wires
xwd0p d0_p gnd cparasitic c=5f
xwd0n d0_n gnd cparasitic c=5f
xwd1p d1_p gnd cparasitic c=5f
xwd1n d1_n gnd cparasitic c=5f
xwe0p e0_p gnd cparasitic c=5f
xwe0n e0_n gnd cparasitic c=5f
xwe1p e1_p gnd cparasitic c=5f
xwe1n e1_n gnd cparasitic c=5f
xwmp m_p gnd cparasitic c=5f
xwmn m_n gnd cparasitic c=5f

* reset retimers
* rst_n from the chip's pin; its release reaches every divider two ck_d periods later
xrsd ckd_p ckd_n vcc vddl rst_n vddl rsq_p rsq_n pre_d vbn vcc vddl gnd rstsync nd=20
* the margin divider alone: the logic's mrst_n, retimed on ck_m after the data chain's release
xrsm ckm_p ckm_n rsq_p rsq_n rst_n mrst_n rsm_p rsm_n pre_m vbn vcc_side vddl gnd rstsync nd=7
* matched preset wires
* ~200 um to each divider, the same for all four; pre_d's third runs to the back end's 1 ghz divider
xwpd1 pre_d gnd cparasitic c=20f
xwpd2 pre_d gnd cparasitic c=20f
xwpd3 pre_d gnd cparasitic c=20f
xwpm pre_m gnd cparasitic c=20f
* retimer outputs, ~100 um
xwrs1 rsq_p gnd cparasitic c=10f
xwrs2 rsq_n gnd cparasitic c=10f
xwrs3 rsm_p gnd cparasitic c=2f
xwrs4 rsm_n gnd cparasitic c=2f

* data dividers
xdvd ckd_p ckd_n pre_d cd4m_p cd4m_n cd4s_p cd4s_n vbn vcc vddl gnd div2 itail=3m
xd42 cd4m_n cd4m_p pre_d c2m_p c2m_n c2s_p c2s_n vbn vcc vddl gnd div2 itail=1.5m
* estimated wires
xw4mp cd4m_p gnd cparasitic c=10f
xw4mn cd4m_n gnd cparasitic c=10f
xw4sp cd4s_p gnd cparasitic c=10f
xw4sn cd4s_n gnd cparasitic c=10f
xw2sp c2s_p gnd cparasitic c=20f
xw2sn c2s_n gnd cparasitic c=20f
* data trees
xd0a d0_p d0_n cd4m_p cd4m_n d0a_p d0a_n d0b_p d0b_n vbn vcc gnd demux12 itail=3m
xd1a d1_p d1_n cd4s_p cd4s_n d1a_p d1a_n d1b_p d1b_n vbn vcc gnd demux12 itail=3m
xd0aa d0a_p d0a_n c2s_p c2s_n o0_p o0_n o1_p o1_n vbn vcc gnd demux12 itail=1.5m
xd0ab d0b_p d0b_n c2s_p c2s_n o2_p o2_n o3_p o3_n vbn vcc gnd demux12 itail=1.5m
xd1aa d1a_p d1a_n c2s_p c2s_n o4_p o4_n o5_p o5_n vbn vcc gnd demux12 itail=1.5m
xd1ab d1b_p d1b_n c2s_p c2s_n o6_p o6_n o7_p o7_n vbn vcc gnd demux12 itail=1.5m
* estimated wires
xwd0ap d0a_p gnd cparasitic c=5f
xwd0an d0a_n gnd cparasitic c=5f
xwd0bp d0b_p gnd cparasitic c=5f
xwd0bn d0b_n gnd cparasitic c=5f
xwd1ap d1a_p gnd cparasitic c=5f
xwd1an d1a_n gnd cparasitic c=5f
xwd1bp d1b_p gnd cparasitic c=5f
xwd1bn d1b_n gnd cparasitic c=5f
xwo0p o0_p gnd cparasitic c=15f
xwo0n o0_n gnd cparasitic c=15f
xwo1p o1_p gnd cparasitic c=15f
xwo1n o1_n gnd cparasitic c=15f
xwo2p o2_p gnd cparasitic c=15f
xwo2n o2_n gnd cparasitic c=15f
xwo3p o3_p gnd cparasitic c=15f
xwo3n o3_n gnd cparasitic c=15f
xwo4p o4_p gnd cparasitic c=15f
xwo4n o4_n gnd cparasitic c=15f
xwo5p o5_p gnd cparasitic c=15f
xwo5n o5_n gnd cparasitic c=15f
xwo6p o6_p gnd cparasitic c=15f
xwo6n o6_n gnd cparasitic c=15f
xwo7p o7_p gnd cparasitic c=15f
xwo7n o7_n gnd cparasitic c=15f

* edge and margin loads, on vcc_side
xre0 cd4m_p cd4m_n cke_n cke_p re0q0_p re0q0_n re0q1_p re0q1_n vbn vcc_side gnd demux12 itail=3m
xre1 cd4s_p cd4s_n cke_p cke_n re1q0_p re1q0_n re1q1_p re1q1_n vbn vcc_side gnd demux12 itail=3m
xe0a e0_p e0_n re0q0_n re0q0_p e0a_p e0a_n e0b_p e0b_n vbn vcc_side gnd demux12 itail=3m
xe1a e1_p e1_n re1q0_n re1q0_p e1a_p e1a_n e1b_p e1b_n vbn vcc_side gnd demux12 itail=3m
xdvm ckm_p ckm_n pre_m cm4m_p cm4m_n cm4s_p cm4s_n vbn vcc_side vddl gnd div2 itail=3m
xma m_p m_n cm4m_p cm4m_n ma_p ma_n mb_p mb_n vbn vcc_side gnd demux12 itail=3m
* estimated wires
xwe0ap e0a_p gnd cparasitic c=10f
xwe0an e0a_n gnd cparasitic c=10f
xwe0bp e0b_p gnd cparasitic c=10f
xwe0bn e0b_n gnd cparasitic c=10f
xwe1ap e1a_p gnd cparasitic c=10f
xwe1an e1a_n gnd cparasitic c=10f
xwe1bp e1b_p gnd cparasitic c=10f
xwe1bn e1b_n gnd cparasitic c=10f
xwmap ma_p gnd cparasitic c=10f
xwman ma_n gnd cparasitic c=10f
xwmbp mb_p gnd cparasitic c=10f
xwmbn mb_n gnd cparasitic c=10f
xwr0p re0q1_p gnd cparasitic c=2f
xwr0n re0q1_n gnd cparasitic c=2f
xwr1p re1q1_p gnd cparasitic c=2f
xwr1n re1q1_n gnd cparasitic c=2f
xwmsp cm4s_p gnd cparasitic c=2f
xwmsn cm4s_n gnd cparasitic c=2f
xw2mp c2m_p gnd cparasitic c=2f
xw2mn c2m_n gnd cparasitic c=2f
.ends lane
