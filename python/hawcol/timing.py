"""Pixel read timing of the double-sampled read, shared by the bench generator and the noise bench."""

# reset sample after the amp_rst fall. the charge frozen on the column at the release settles with the
# integrator's time constant of about 0.16 us, and 0.6 us leaves 2.3% of it in the difference
T_PRE = 0.6e-6

# signal sample after the reset sample
T_CDS = 1.0e-6

# output swing from the reset level to the top of the range (V)
SWING = 0.8


def full_scale(t_pre=T_PRE, t_cds=T_CDS, swing=SWING):
    """Largest pixel value under steady light, since the photocurrent already integrates during T_pre."""
    return swing * t_cds / (t_pre + t_cds)

# prst of a pixel out of reset rests at the row driver's low rail V_AB in both modes, so the reset switch drains
# an overexposed diode before its select conducts. lower levels clamp the diode too far into forward bias at
# slow_cold, higher ones take charge from a lit diode at 125 C
V_AB = 0.4

# charge-transfer read, the second mode

# reset sample after the amp_rst fall, select edge at the row driver's input after the reset sample, and the
# signal sample after the reset sample. the transfer settles within 1 mV in 0.92 us from the select edge at
# slow_cold, so T_cds leaves it 1.0 us. a longer T_cds would cost range at 125 C, where the dark current
# fills the diode at about 22 mV/us until the last pixel is read
TRANSFER_T_PRE = T_PRE
TRANSFER_SELECT_DELAY = 0.1e-6
TRANSFER_T_CDS = 1.1e-6
