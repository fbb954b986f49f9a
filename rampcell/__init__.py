"""rampcell layout primitives for IHP SG13G2"""

from .kit import KitError
from .switch import switch
from .tap_ring import tap_ring

__version__ = "0.1.0"
__all__ = ["KitError", "switch", "tap_ring"]
