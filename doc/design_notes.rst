Design notes
============

Failures met while building the first transistor-level converter, each with its cause and fix.
Figures are from schematic runs at the corner named.

Window resistor 35 % high
  The first R_H of 8 x 198 um gave V_H = 202 mV at typical instead of 150 mV. The kit's rhigh model
  narrows the body by more than its nominal width correction, and the first compensation mirror
  (1/4 um devices) sourced more into ``vth_hi_r`` than it sank, which pushed the difference through
  R_H. The mirror was lengthened (next note) and R_H rescaled to 8 x 174 um, which gives 149.8 mV in
  the tripgen bench.

Compensation mirror running ahead at low current
  With 1/4 um devices the compensation voltage was still 1.5 mV at i_I = I_R at ``ff_hot``, and the
  error reached 6.3 % of full compensation at 31 nA. The diode's drain-source voltage equals its
  gate-source voltage, which fell below 3 U_T at a nanoamp, while the copies had 0.45 V across them.
  Devices of 0.3/20 um keep the gate voltage higher and cut the error to 2.7 % at ``ff_hot``.

Cascode gate from a fixed bias bends the mirror gain
  In the steering cell a cascode gate held at ``vcasn`` let the drains of the input and output
  mirror devices drift about 0.1 V apart at 1 nA, because the long NMOS in this kit has a large
  output conductance and a low threshold. Every mirror cascode now takes its gate from the cell's
  own gate line, so the drains track at every current. ``vcasn`` holds only the far drains of the
  fold and the NMOS copy, and the PMOS cascode bias ``vcasp`` of the plan was removed.

Latch hysteresis would spread the window
  A cross-coupled load strong enough to latch adds hysteresis that depends on four load devices,
  several millivolts of spread against a 150 mV window. The comparator's cross-coupled pair is half
  the strength of its diode loads, so it adds gain but never latches, and all hysteresis comes from
  the threshold select switch. The first output inverter is current-limited from the bias line to
  hold the crowbar current of the slower edge.

Time step collapse in the converter transient
  The transient stopped with 'timestep too small' at a few hundred microseconds, at a comparator
  transition, with ngspice naming the nodes ``iin`` and ``park_i``. The default charge tolerance
  (1e-14 C) is coarse against the femtocoulomb charges of these nodes. ``chgtol=1e-16`` in the
  simulator options cured it at typical, with a converter run taking 3.5 CPU minutes.

Trim range off centre
  With 140 kohm units the best code at typical was 1 of 0 to 7, because the loop delay came out at
  about 0.6 us rather than the 1.1 us the range was drawn for. The unit was reduced to 62 kohm, and
  the trim search then chose code 4 with a ratio error of -0.01 LSB, in steps of about 0.1 LSB.

Cosimulation failures that print no error
  ngspice's vlnggen script exits with status 0 when Verilator fails, and d_cosim only warns when its
  library cannot be loaded, leaving its outputs low. The make rule deletes the old library and tests
  that a new one exists, and the convert extraction fails when no ``valid`` pulse is found.
