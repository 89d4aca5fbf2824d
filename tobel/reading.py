"""The reading T = A*mu + B, before trim.

alpha is realised as five unit capacitors sampled twice against one. A and B are the
least-squares line over 0 to 60 C of the front_end_sweep bench at tt, printed by
python3 -m tobel.fit on that run's log.
"""

ALPHA = 10
A = 679.91
B = -270.12


def temperature(mu):
    return A * mu + B
