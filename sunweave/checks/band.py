# --------------------------------------------------------------------------
# band.py
# Tolerance band of the hand checks
# --------------------------------------------------------------------------

# A factor of 1.5 either way refuses a factor of 2, and leaves room for the
# 13 % standard error of a sigma from 30 samples and for second-order terms
# that the estimates leave out.
BAND = 1.5


def judge(measured, estimate, band=BAND):
    """True when the measured figure lies within a factor of band of a positive estimate."""
    return estimate > 0 and estimate / band <= measured <= estimate * band
