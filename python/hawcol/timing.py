"""Pixel read timing of the double-sampled read, shared by the bench generator and the noise bench."""

# reset sample after the amp_rst fall, once the pedestal has settled within 0.1 mV
T_PRE = 0.4e-6

# signal sample after the reset sample
T_CDS = 1.0e-6

# output swing from the reset level to the top of the range (V)
SWING = 0.8


def full_scale(t_pre=T_PRE, t_cds=T_CDS, swing=SWING):
    """Largest pixel value under steady light, since the photocurrent already integrates during T_pre."""
    return swing * t_cds / (t_pre + t_cds)
