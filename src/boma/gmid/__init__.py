from .table import FIGURES, QUANTITIES, GridError, Table, TableError, load, path_for

__all__ = ["FIGURES", "QUANTITIES", "GridError", "Table", "TableError", "load", "path_for"]
