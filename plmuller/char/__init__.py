from .corners import CharError, Corner, corners
from .characterise import characterise

__all__ = ["CharError", "Corner", "corners", "characterise"]
