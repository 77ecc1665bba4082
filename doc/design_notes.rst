Design notes
============

Each design failure met while building the lane: its symptom, its cause and its fix. Figures come
from schematic simulations (ngspice 45 with the kit's models) at the corner named; "scratch" runs
are small decks outside the benches. The notes of each block follow the lane's own.

The lane bench
--------------

No operating point for the whole lane
   Symptom: the lane deck stopped before its transient: dynamic and true gmin stepping, source
   stepping and the transient operating point all failed (tt). The front end, the interpolators and
   the five latches alone converged, and so did those with the data trees; adding either the edge
   retimers or the margin divider broke it again.
   Cause: about a thousand npn13G2 with their self-heating networks in bistable CML latches; the
   kit's VBIC self-heating reports "temperature limiting function received NaN" during the
   iterations, and the default sparse solver does not recover.
   Fix: the lane's decks run with ``.option klu``; with KLU the true gmin stepping reaches the
   operating point with self-heating on (tt). A power-up from ``uic`` was tried first and dropped:
   the PSP (OSDI) devices start with no gate charge, so the ~100 pF of tail gates on the bias line
   pulled the bias line to ~10 mV at t = 0 whatever ``.ic`` said.

Dead Q clock and a data offset from the coupling capacitors
   Symptom: the Q channel of the clock buffer gave 22 mV instead of 0.2 V (scratch, tt), so every
   interpolator code with weight on Q gave no clock; the CTLE output sat 124 mV off zero.
   Cause: the bench's sine and PWL sources did not start at 0 V (Q as a sine with a -90 degree
   phase, the driver at its first bit's level). The operating point charged the 100 nF coupling
   capacitors to that level, and with 100 nF x 100 ohm (10 us) they held it through the run as a
   differential offset.
   Fix: every AC-coupled bench source starts from 0 V: Q is I delayed by a quarter period, and the
   driver rises into its first bit over one edge.

Latch aperture in the vernier
   Symptom: the vernier run of the latch's clock-to-sampling delay showed three repeated decisions
   in a row, not one.
   Cause: while the data edge passes through the latch's aperture (~3 ps at 1 ps a cycle) the
   decision follows the latch's previous state.
   Fix: the vernier slides 2 ps a cycle and takes the middle of the cluster of repeats.
