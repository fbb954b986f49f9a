"""rampcell layout primitives for IHP SG13G2"""

from .cap_array import cap_array
from .inverter import inverter
from .kit import KitError
from .nor2 import nor2
from .switch import switch
from .tap_ring import tap_ring

__version__ = "0.1.0"
__all__ = ["KitError", "cap_array", "inverter", "nor2", "switch", "tap_ring"]
