"""Supply ripple (specification: 60 mV peak to peak at 200 MHz on VDD) as two terms.

The lines are precharged to VDD at the precharge's release (t_p) and then float; the detector
trips at V_trip(VDD) at RBL's trip (t_p + T, T = the precharge's release to the wordlines plus
RBL's window). With VDD = VDD0 + A sin(2 pi f t + phi):

  split term: the replica's swing is Vsw = VDD(t_p) - V_trip(VDD(t_p + T)), so
              d Vsw = A [sin(phi) - s sin(phi + theta)],  s = dV_trip/dVDD (the detector's DC
              transfer at VDD +- A), theta = 2 pi f T; at its worst phase
              |d Vsw| = A sqrt(1 - 2 s cos(theta) + s^2), and split moves by split |d Vsw| / Vsw.
              The cell's and the replica's currents follow the same wordline level and cancel.
  common-mode term: the floating lines keep VDD(t_p) while the amplifier's supply is VDD(t_p+T):
              |VDD(t_p + T) - VDD(t_p)| <= 2 A |sin(theta / 2)|.
"""
import math


def terms(split, vsw, s, amp, f, window):
    theta = 2 * math.pi * f * window
    dvsw = amp * math.sqrt(1 - 2 * s * math.cos(theta) + s * s)
    return split * dvsw / vsw, 2 * amp * abs(math.sin(theta / 2))
