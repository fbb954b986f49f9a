"""rampcell layout primitives for IHP SG13G2"""

from .cap_array import cap_array
from .kit import KitError
from .switch import switch
from .tap_ring import tap_ring

__version__ = "0.1.0"
__all__ = ["KitError", "cap_array", "switch", "tap_ring"]
