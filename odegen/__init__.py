"""Layout generators for SKY130 analog blocks."""

from odegen.errors import DesignError
from odegen.guard import GuardRing
from odegen.mim import MimArray
from odegen.mirror import CascodeMirror
from odegen.mosfet import DiffPair, Mosfet
from odegen.pnp import PnpArray
from odegen.resistor import XhighPoString
from odegen.route import ShieldedRoute

__all__ = ["CascodeMirror", "DesignError", "DiffPair", "GuardRing", "MimArray", "Mosfet", "PnpArray", "ShieldedRoute", "XhighPoString"]
