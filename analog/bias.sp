* bias: the tail bias line of the sagmar lane.
* The bench's 100 uA reference current sinks into iref from vcc; a diode-connected sg13_lv_nmos
* turns it into vbn, the gate voltage that every CML tail mirrors (a tail of N x 100 uA is the same
* device with m=N, see the block interfaces, "Supplies and levels"). vbn is carried to the blocks
* through a small RC that keeps the tails' switching kick off the diode, and is decoupled on die.
* Current: 100 uA (the reference itself) of the 2 mA budget; the block draws nothing from vcc.
* vcc is a port for the bias spine's shield and the interface; no device connects to it.
.subckt bias iref vbn vcc gnd
* The reference diode: the exact tail device (w=10u l=0.5u ng=2, m=1), so every tail mirrors it at
* m=N with equal layout; l=0.5u for output resistance and matching; its Vgs ~0.44 V (tt) stays far
* inside the 1.32 V rule. Junction areas: the kit's ng-based defaults (as=0), the same as the tails.
XMref iref iref gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
* Series filter to the line: rppd 1u x 4u (~1.1 kohm at ~260 ohm/sq) with the cap below gives a
* pole near 100 MHz, well under the 1..8 GHz switching the tails couple back through their Cgd; no
* DC current flows (vbn drives gates only), so the line keeps the diode's voltage exactly.
XRflt iref vbn gnd rppd w=1u l=4u
* Decoupling: cap_cmim 30u x 30u (~1.35 pF at ~1.5 fF/um^2), an order above the ~0.1..0.3 pF of
* tail gates a block hangs on the line, so one block's kick moves vbn by well under 1 mV.
XCdec vbn gnd cap_cmim w=30u l=30u
* Estimated wire load of the vbn spine across the lane before it is drawn: ~1 mm of Metal2 at
* ~0.1 fF/um.
XCwire vbn gnd cparasitic c=100f
* The diode node's own wire (reference pin to the diode): ~50 um.
XCwref iref gnd cparasitic c=5f
.ends bias
