* side-demux bench

* supplies, reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

.include sidedemux_stim.inc
* operating-point guesses
.include sidedemux_nodeset.inc
* newton from the guesses fails and spoils dynamic gmin stepping: skip it
.option noopiter

* source impedances
rckd_p sckd_p ckd_p 50
rckd_n sckd_n ckd_n 50
rcke_p scke_p cke_p 50
rcke_n scke_n cke_n 50
rckm_p sckm_p ckm_p 50
rckm_n sckm_n ckm_n 50
rd0_p sd0_p d0_p 160
rd0_n sd0_n d0_n 160
rd1_p sd1_p d1_p 160
rd1_n sd1_n d1_n 160
re0_p se0_p e0_p 160
re0_n se0_n e0_n 160
re1_p se1_p e1_p 160
re1_n se1_n e1_n 160
rm_p sm_p m_p 160
rm_n sm_n m_n 160

* the chip reset pin
* released at a phase of each corner's own; the reset sweep steps pin_step over one ck_d period
.param pin_step=0
.param tpin={0.175n + 210p*(vdd-2.5) + pin_step*125p/8}
vrst srst_n 0 PWL(0 0 {tpin-50p} 0 {tpin+50p} {vddl})
rrst srst_n rst_n 300
* ~300 um to the retimers
xcwrst rst_n 0 cparasitic c=30f
* the logic's margin preset line, held inactive
vmrst smrst_n 0 {vddl}
rmrst smrst_n mrst_n 300
xcwmrst mrst_n 0 cparasitic c=20f

* reset retimers
xrsd ckd_p ckd_n vcc vddl rst_n vddl rsq_p rsq_n pre_d vbn vcc vddl 0 rstsync nd=20
xrsm ckm_p ckm_n rsq_p rsq_n rst_n mrst_n rsm_p rsm_n pre_m vbn vcc vddl 0 rstsync nd=7
* matched preset wires, ~200 um to each divider
xwpd1 pre_d 0 cparasitic c=20f
xwpd2 pre_d 0 cparasitic c=20f
xwpd3 pre_d 0 cparasitic c=20f
xwpm pre_m 0 cparasitic c=20f
* retimer outputs, ~100 um
xwrs1 rsq_p 0 cparasitic c=10f
xwrs2 rsq_n 0 cparasitic c=10f
xwrs3 rsm_p 0 cparasitic c=2f
xwrs4 rsm_n 0 cparasitic c=2f

* dividers
* ammeters
vmv8 vcc vcc_v8 0
vmv4 vcc vcc_v4 0
vmv2 vcc vcc_v2 0
vmd4 vcc vcc_d4 0
xdd ckd_p ckd_n pre_d cd4m_p cd4m_n cd4s_p cd4s_n vbn vcc_v8 vddl 0 div2 itail=3m
xdm ckm_p ckm_n pre_m cm4m_p cm4m_n cm4s_p cm4s_n vbn vcc vddl 0 div2 itail=3m
* 4 ghz spines, ~100 um
xw1 cd4m_p 0 cparasitic c=10f
xw2 cd4m_n 0 cparasitic c=10f
xw3 cd4s_p 0 cparasitic c=10f
xw4 cd4s_n 0 cparasitic c=10f
xw5 cm4m_p 0 cparasitic c=5f
xw6 cm4m_n 0 cparasitic c=5f
xw7 cm4s_p 0 cparasitic c=5f
xw8 cm4s_n 0 cparasitic c=5f

* shared chain
* clocked by the inverted master output: the first edge after the release is a whole period later
xd42 cd4m_n cd4m_p pre_d c2m_p c2m_n c2s_p c2s_n vbn vcc_v4 vddl 0 div2 itail=1.5m
xd21 c2m_n c2m_p pre_d c1m_p c1m_n c1s_p c1s_n vbn vcc_v2 vddl 0 div2 itail=0.75m
* 2 ghz line: four clock inputs, ~200 um
xw9 c2s_p 0 cparasitic c=40f
xw10 c2s_n 0 cparasitic c=40f
xw9m c2m_p 0 cparasitic c=5f
xw10m c2m_n 0 cparasitic c=5f
* 1 ghz line: eight clock inputs, ~300 um
xw11 c1s_p 0 cparasitic c=70f
xw12 c1s_n 0 cparasitic c=70f
xw11m c1m_p 0 cparasitic c=5f
xw12m c1m_n 0 cparasitic c=5f

* edge clocks
* e0: master output retimed on ck_e, inverted; e1: slave output retimed on ck_e
xre0 cd4m_p cd4m_n cke_n cke_p re0q0_p re0q0_n re0q1_p re0q1_n vbn vcc 0 demux12 itail=3m
xre1 cd4s_p cd4s_n cke_p cke_n re1q0_p re1q0_n re1q1_p re1q1_n vbn vcc 0 demux12 itail=3m

* data reference
* d0, d1 first stages, 30 ff a side for two second-level inputs and wire
xd0r d0_p d0_n cd4m_p cd4m_n d0a_p d0a_n d0b_p d0b_n vbn vcc_d4 0 demux12 itail=3m
xd1r d1_p d1_n cd4s_p cd4s_n d1a_p d1a_n d1b_p d1b_n vbn vcc 0 demux12 itail=3m
xl9 d0a_p 0 cparasitic c=30f
xl10 d0a_n 0 cparasitic c=30f
xl11 d0b_p 0 cparasitic c=30f
xl12 d0b_n 0 cparasitic c=30f
xl13 d1a_p 0 cparasitic c=30f
xl14 d1a_n 0 cparasitic c=30f
xl15 d1b_p 0 cparasitic c=30f
xl16 d1b_n 0 cparasitic c=30f

* three trees
* 3 ma at 4 ghz, 1.5 ma at 2 ghz, 0.75 ma at 1 ghz
.subckt sidedemux_tree d_p d_n c4_p c4_n c2_p c2_n c1_p c1_n a_p a_n b_p b_n
+ q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n q4_p q4_n q5_p q5_n q6_p q6_n q7_p q7_n vbn vcc vcc2 vcc3 gnd
x1 d_p d_n c4_p c4_n a_p a_n b_p b_n vbn vcc gnd demux12 itail=3m
x2a a_p a_n c2_p c2_n aa_p aa_n ab_p ab_n vbn vcc2 gnd demux12 itail=1.5m
x2b b_p b_n c2_p c2_n ba_p ba_n bb_p bb_n vbn vcc2 gnd demux12 itail=1.5m
x3aa aa_p aa_n c1_p c1_n q0_p q0_n q1_p q1_n vbn vcc3 gnd demux12 itail=0.75m
x3ab ab_p ab_n c1_p c1_n q2_p q2_n q3_p q3_n vbn vcc3 gnd demux12 itail=0.75m
x3ba ba_p ba_n c1_p c1_n q4_p q4_n q5_p q5_n vbn vcc3 gnd demux12 itail=0.75m
x3bb bb_p bb_n c1_p c1_n q6_p q6_n q7_p q7_n vbn vcc3 gnd demux12 itail=0.75m
* 1 gb/s outputs: a cml2cmos input and ~100 um
xw0p q0_p gnd cparasitic c=15f
xw0n q0_n gnd cparasitic c=15f
xw1p q1_p gnd cparasitic c=15f
xw1n q1_n gnd cparasitic c=15f
xw2p q2_p gnd cparasitic c=15f
xw2n q2_n gnd cparasitic c=15f
xw3p q3_p gnd cparasitic c=15f
xw3n q3_n gnd cparasitic c=15f
xw4p q4_p gnd cparasitic c=15f
xw4n q4_n gnd cparasitic c=15f
xw5p q5_p gnd cparasitic c=15f
xw5n q5_n gnd cparasitic c=15f
xw6p q6_p gnd cparasitic c=15f
xw6n q6_n gnd cparasitic c=15f
xw7p q7_p gnd cparasitic c=15f
xw7n q7_n gnd cparasitic c=15f
.ends sidedemux_tree

xte0 e0_p e0_n re0q0_n re0q0_p c2s_p c2s_n c1s_p c1s_n e0a_p e0a_n e0b_p e0b_n
+ te00_p te00_n te01_p te01_n te02_p te02_n te03_p te03_n te04_p te04_n te05_p te05_n te06_p te06_n te07_p te07_n vbn vcc vcc vcc 0 sidedemux_tree
xte1 e1_p e1_n re1q0_n re1q0_p c2s_p c2s_n c1s_p c1s_n e1a_p e1a_n e1b_p e1b_n
+ te10_p te10_n te11_p te11_n te12_p te12_n te13_p te13_n te14_p te14_n te15_p te15_n te16_p te16_n te17_p te17_n vbn vcc vcc vcc 0 sidedemux_tree
* margin tree ammeters
vmt2 vcc vcc_t2 0
vmt3 vcc vcc_t3 0
xtm m_p m_n cm4m_p cm4m_n c2s_p c2s_n c1s_p c1s_n ma_p ma_n mb_p mb_n
+ tm0_p tm0_n tm1_p tm1_n tm2_p tm2_n tm3_p tm3_n tm4_p tm4_n tm5_p tm5_n tm6_p tm6_n tm7_p tm7_n vbn vcc vcc_t2 vcc_t3 0 sidedemux_tree

.control
set wr_singlescale
set wr_vecnames
tran 4p 9.4n
let c1 = v(c1s_p) - v(c1s_n)
let c2 = v(c2s_p) - v(c2s_n)
let dm = v(cd4m_p) - v(cd4m_n)
let ds = v(cd4s_p) - v(cd4s_n)
let mm = v(cm4m_p) - v(cm4m_n)
let ms = v(cm4s_p) - v(cm4s_n)
let ce0 = v(re0q0_n) - v(re0q0_p)
let ce1 = v(re1q0_n) - v(re1q0_p)
let d0a = v(d0a_p) - v(d0a_n)
let d0b = v(d0b_p) - v(d0b_n)
let d1a = v(d1a_p) - v(d1a_n)
let d1b = v(d1b_p) - v(d1b_n)
let e0a = v(e0a_p) - v(e0a_n)
let e0b = v(e0b_p) - v(e0b_n)
let e1a = v(e1a_p) - v(e1a_n)
let e1b = v(e1b_p) - v(e1b_n)
let ma = v(ma_p) - v(ma_n)
let mb = v(mb_p) - v(mb_n)
let te0o0 = v(te00_p) - v(te00_n)
let te0o1 = v(te01_p) - v(te01_n)
let te0o2 = v(te02_p) - v(te02_n)
let te0o3 = v(te03_p) - v(te03_n)
let te0o4 = v(te04_p) - v(te04_n)
let te0o5 = v(te05_p) - v(te05_n)
let te0o6 = v(te06_p) - v(te06_n)
let te0o7 = v(te07_p) - v(te07_n)
let te1o0 = v(te10_p) - v(te10_n)
let te1o1 = v(te11_p) - v(te11_n)
let te1o2 = v(te12_p) - v(te12_n)
let te1o3 = v(te13_p) - v(te13_n)
let te1o4 = v(te14_p) - v(te14_n)
let te1o5 = v(te15_p) - v(te15_n)
let te1o6 = v(te16_p) - v(te16_n)
let te1o7 = v(te17_p) - v(te17_n)
let tmo0 = v(tm0_p) - v(tm0_n)
let tmo1 = v(tm1_p) - v(tm1_n)
let tmo2 = v(tm2_p) - v(tm2_n)
let tmo3 = v(tm3_p) - v(tm3_n)
let tmo4 = v(tm4_p) - v(tm4_n)
let tmo5 = v(tm5_p) - v(tm5_n)
let tmo6 = v(tm6_p) - v(tm6_n)
let tmo7 = v(tm7_p) - v(tm7_n)
let i_v8 = i(vmv8)
let i_v4 = i(vmv4)
let i_v2 = i(vmv2)
let i_d4 = i(vmd4)
let i_t2 = i(vmt2)
let i_t3 = i(vmt3)
wrdata sidedemux.txt c1 c2 dm ds mm ms ce0 ce1 d0a d0b d1a d1b e0a e0b e1a e1b ma mb
+ te0o0 te0o1 te0o2 te0o3 te0o4 te0o5 te0o6 te0o7
+ te1o0 te1o1 te1o2 te1o3 te1o4 te1o5 te1o6 te1o7
+ tmo0 tmo1 tmo2 tmo3 tmo4 tmo5 tmo6 tmo7 v(vddl) v(rst_n) v(pre_d) i_v8 i_v4 i_v2 i_d4 i_t2 i_t3
.endc
.end
