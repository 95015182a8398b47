from .ntf import LoopError
from .plan import load, plan, write

__all__ = ["LoopError", "load", "plan", "write"]
