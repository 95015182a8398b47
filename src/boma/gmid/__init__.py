from .sizer import SizingError, size
from .table import FIGURES, QUANTITIES, GridError, Table, TableError, load, path_for

__all__ = ["FIGURES", "QUANTITIES", "GridError", "SizingError", "Table", "TableError", "load", "path_for", "size"]
