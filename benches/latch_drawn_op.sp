* latch supply current at the operating point: the latch alone with the bias cell, trim code 0,
* clock held high (slave transparent), data +50 mV at a common mode of vcc - 0.15 V; prints the mean
* vcc current of the latch in mA (CML: the tails' current flows in both clock phases)
VVCC vcc 0 {vdd}
VVCCL vccl 0 {vdd}
VVDDL vddl 0 {vddl}
IREF vcc iref 100u
XBIAS iref vbn vcc 0 bias
VCKP ck_p vcc 0
VCKN ck_n vcc -0.2
VDP d_p vcc -0.125
VDN d_n vcc -0.175
XL d_p d_n ck_p ck_n 0 0 0 0 0 0 q_p q_n vbn vccl vddl 0 latch
XCQ1 q_p 0 cparasitic c=5f
XCQ2 q_n 0 cparasitic c=5f

.control
op
let ima = -1000 * i(vvccl)
echo latch_vcc_ma = $&ima
quit 0
.endc
.end
