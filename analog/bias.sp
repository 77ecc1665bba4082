* bias: the tail bias line vbn, a diode of the 100 uA reference, filtered and decoupled
.subckt bias iref vbn vcc gnd
* reference diode
* the tail device itself at m=1
XMref iref iref gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
* series filter
* ~1.1 kohm; with the line's tail gates the pole is ~1.4 MHz
XRflt iref vbn gnd rppd w=1u l=4u
* decoupling
XCdec vbn gnd cap_cmim w=30u l=30u
* estimated wires
XCwire vbn gnd cparasitic c=100f
XCwref iref gnd cparasitic c=5f
.ends bias
