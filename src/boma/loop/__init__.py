from .ntf import LoopError
from .plan import load, load_ports, plan, requirements, write

__all__ = ["LoopError", "load", "load_ports", "plan", "requirements", "write"]
