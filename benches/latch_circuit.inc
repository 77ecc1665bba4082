* latch bench circuit: data latch and margin path (mpre + latch), driven and loaded as in the lane;
* the data path is benches/latch_data.inc
.include benches/latch_data.inc

* margin path supplies
VVCCP vccp 0 {vdd}
VVCCM vccm 0 {vdd}

* margin latch clock, as the data latch's
XRCKM1 sckp ckm_p 0 rppd w=3u l=1.04u
XRCKM2 sckn ckm_n 0 rppd w=3u l=1.04u
XCCKM1 ckm_p 0 cparasitic c=40f
XCCKM2 ckm_n 0 cparasitic c=40f

* margin path
VMP smp vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
VMN smn vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
XRMP smp m_p 0 rppd w=1u l=0.7u
XRMN smn m_n 0 rppd w=1u l=0.7u
XCMP m_p 0 cparasitic c=20f
XCMN m_n 0 cparasitic c=20f
VTH0 th0 0 0
VTH1 th1 0 0
VTH2 th2 0 0
VTH3 th3 0 0
VTH4 th4 0 0
VTH5 th5 0 0
VTH6 th6 0 0
XMP m_p m_n th0 th1 th2 th3 th4 th5 th6 mo_p mo_n vbn vccp vddl 0 mpre
VMT0 mt0 0 0
VMT1 mt1 0 0
VMT2 mt2 0 0
VMT3 mt3 0 0
VMT4 mt4 0 0
VMT5 mt5 0 0
XLM mo_p mo_n ckm_p ckm_n mt0 mt1 mt2 mt3 mt4 mt5 mq_p mq_n vbn vccm vddl 0 latch
XCMQ1 mq_p 0 cparasitic c=5f
XCMQ2 mq_n 0 cparasitic c=5f
XDMM mq_p mq_n c4_p c4_n md0_p md0_n md1_p md1_n vbn vcc 0 demux12 itail=3m
XCMD1 md0_p 0 cparasitic c=10f
XCMD2 md0_n 0 cparasitic c=10f
XCMD3 md1_p 0 cparasitic c=10f
XCMD4 md1_n 0 cparasitic c=10f

* operating point
.nodeset v(xlm.st)=1.6 v(xlm.ut)=0.6
