"""Rules held outside the kit's tech file"""

from . import kit

# Rated least channel length of the 3.3 V devices, from the SG13G2 Process
# Specification, sections HV-NMOS and HV-PMOS (VGS up to 3.3 V for LG of at
# least this). The kit's PCells accept shorter gates.
HV_NMOS_MIN_L = 0.60
HV_PMOS_MIN_L = 0.50


def grid():
    return kit.rule("grid")


def on_grid(microns):
    """True when a length in micrometres is a whole number of grid steps."""
    step = kit.to_nm(grid())
    return abs(microns / kit.DBU - round(microns / kit.DBU)) < 1e-6 and round(microns / kit.DBU) % step == 0


# Space between the TopVia1 cuts that the SG13_dev cmim PCell draws, in um.
# It is fixed in the PCell's code, not taken from the tech file.
CMIM_VIA_SPACE = 0.84
