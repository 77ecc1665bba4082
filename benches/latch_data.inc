* latch bench circuit, data path: the data latch, driven and loaded as in the lane

* supplies and bias
VVCC vcc 0 {vdd}
VVCCD vccd 0 {vdd}
VVDDL vddl 0 {vddl}
IREF vcc iref 100u
XBIAS iref vbn vcc 0 bias

* clocks
* the interpolator's output as a bench source: its own loads (rppd 3u x 1.04u, ~113 ohm) and its
* estimated output wire (40 ff); 0.34 vppd, 42 ps ramps: the interpolator's smallest swing and
* slowest 20-80 % edge (slow_hot, code 3, ~26 ps at the port), at every corner
VCKP sckp vcc pwl(0 -0.085 21p -0.17 41.5p -0.17 83.5p 0 104p 0 125p -0.085 r=0)
VCKN sckn vcc pwl(0 -0.085 21p 0 41.5p 0 83.5p -0.17 104p -0.17 125p -0.085 r=0)
XRCKD1 sckp ckd_p 0 rppd w=3u l=1.04u
XRCKD2 sckn ckd_n 0 rppd w=3u l=1.04u
XCCKD1 ckd_p 0 cparasitic c=40f
XCCKD2 ckd_n 0 cparasitic c=40f
* 4 GHz for the demux loads, started low
VC4P sc4p vcc pwl(0 -0.2 112.5p -0.2 137.5p 0 237.5p 0 262.5p -0.2 362.5p -0.2 r=112.5p)
VC4N sc4n vcc pwl(0 0 112.5p 0 137.5p -0.2 237.5p -0.2 262.5p 0 362.5p 0 r=112.5p)
XRC41 sc4p c4_p 0 rppd w=4u l=0.5u
XRC42 sc4n c4_n 0 rppd w=4u l=0.5u
XCC41 c4_p 0 cparasitic c=40f
XCC42 c4_n 0 cparasitic c=40f

* data path
* ctle-like driver, ~250 ohm and 20 ff a side
VDP sdp vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
VDN sdn vcc dc -0.15 pulse(-0.15 -0.15 0 25p 25p 100p 250p)
XRDP sdp d_p 0 rppd w=1u l=0.7u
XRDN sdn d_n 0 rppd w=1u l=0.7u
XCDP d_p 0 cparasitic c=20f
XCDN d_n 0 cparasitic c=20f
* trim lines
VDT0 dt0 0 0
VDT1 dt1 0 0
VDT2 dt2 0 0
VDT3 dt3 0 0
VDT4 dt4 0 0
VDT5 dt5 0 0
XLD d_p d_n ckd_p ckd_n dt0 dt1 dt2 dt3 dt4 dt5 dq_p dq_n vbn vccd vddl 0 latch
* next stage: the first demux12
XCDQ1 dq_p 0 cparasitic c=5f
XCDQ2 dq_n 0 cparasitic c=5f
XDMD dq_p dq_n c4_p c4_n dd0_p dd0_n dd1_p dd1_n vbn vcc 0 demux12 itail=3m
XCDD1 dd0_p 0 cparasitic c=10f
XCDD2 dd0_n 0 cparasitic c=10f
XCDD3 dd1_p 0 cparasitic c=10f
XCDD4 dd1_n 0 cparasitic c=10f

* operating point
* trim code 0 leaves each steering pair and its cascode without current: 1 nS a net and a start
* for their nodes, as the drawn latch needs (design notes, Layout of the latch: operating points at trim code 0)
.option rshunt=1e9
.nodeset v(xld.st)=1.6 v(xld.ut)=0.6
