from pathlib import Path

import numpy as np

from .table import TableError

KELVIN = 273.15
# starter-kit field: our quantity
FIELDS = {"ID": "id", "VT": "vth", "GM": "gm", "GMB": "gmb", "GDS": "gds", "CGG": "cgg", "CGS": "cgs",
          "CGD": "cgd", "VDSAT": "vdsat", "STH": "sth", "SFL": "sfl"}


def fields(table, finger):
    """One finger width of a table as the starter kit's MATLAB structure of a single finger, arrays on
    (L, VGS, VDS, VSB); CDD is the intrinsic drain capacitance plus the drain junction, as the kit has it."""
    index = table.finger_index(finger)
    data = {"INFO": f"{table.device} {table.process} {table.temp:g} C, from {table.path or 'boma-sizer lut'}",
            "CORNER": table.process.upper(), "TEMP": table.temp + KELVIN, "NFING": 1.0,
            "L": table.l.copy(), "W": float(table.finger[index]), "VGS": table.vgs.copy(),
            "VDS": table.vds.copy(), "VSB": table.vsb.copy()}
    for name, quantity in FIELDS.items():
        data[name] = np.ascontiguousarray(table.data[quantity][:, index])
    data["CDD"] = np.ascontiguousarray(table.data["cdd_intrinsic"][:, index] + table.data["cjd"][:, index])
    return data


def write_mat(table, finger, path, structure=None):
    """Write the starter kit's .mat file of one finger width, which pygmid's Lookup reads."""
    try:
        from scipy.io import savemat
    except ImportError:
        raise TableError("writing a .mat file needs scipy (pip install scipy)") from None
    name = structure or ("nch" if table.device.startswith("n") else "pch")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.part")
    savemat(temporary, {name: fields(table, finger)}, do_compression=False)
    temporary.replace(path)
    return path
