import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
DEVICES = {
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
PASSIVES = {
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
    "res_xhigh_po_0p35": "sky130_fd_pr__res_xhigh_po_0p35",
    "res_high_po_0p35": "sky130_fd_pr__res_high_po_0p35",
}
PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "low", "high")
L_MIN_UM = 0.35
DIFFUSION_UM = 0.29  # source and drain length of one finger, as the kit's symbols assume
VDD_RANGE = (0.9, 1.95)

# signoff's start-up settings; without hsa mode the same line gives another current
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    temp: float = 27.0
    vdd: float = 1.2
    res: str = "typ"
    cap: str = "typ"

    @property
    def name(self):
        passive = "" if self.res == "typ" else f"_r{self.res}_c{self.cap}"
        return f"{self.process}{passive}_{self.temp:g}C"


# the signed-off corners: passives follow the transistors
SIGNOFF_PASSIVES = {"tt": ("typ", "typ"), "ss": ("high", "high"), "ff": ("low", "low")}


def signoff_corner(process, temp, vdd=1.2):
    res, cap = SIGNOFF_PASSIVES[check_process(process)]
    return Corner(process, float(temp), vdd, res, cap)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise KitError(f"PDK_ROOT does not hold {KIT} (PDK_ROOT={root!r})")
    return Path(root)


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; known: {' '.join(DEVICES)}")
    return DEVICES[name]


def check_process(name):
    if name not in PROCESSES:
        raise KitError(f"unknown corner {name!r}; known: {' '.join(PROCESSES)}")
    return name


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False):
    """The corner's section of the combined library written out as .include lines, as signoff loads it."""
    check_process(corner.process)
    for part in (corner.res, corner.cap):
        if part not in PASSIVE_CORNERS:
            raise KitError(f"unknown passive corner {part!r}; known: {' '.join(PASSIVE_CORNERS)}")
    if (corner.res == "typ") != (corner.cap == "typ"):
        raise KitError(f"res {corner.res} with cap {corner.cap}: the kit moves resistors and capacitors together")
    library = pdk_root() / KIT / "libs.tech/combined/sky130.lib.spice"
    text = "\n".join(_section(library, corner.process + ("_mm" if mismatch else "")))
    if corner.res != "typ":
        # the kit pairs passive corners with typical transistors only, so they are swapped in here
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def fet(name, drain, gate, source, bulk, model, length, width, fingers=1):
    """An instance line of a kit transistor with the source and drain areas of its drawn fingers."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"{name} {drain} {gate} {source} {bulk} {model} l={length:g} w={width:g} nf={fingers} "
            f"ad={drains * finger * DIFFUSION_UM:.6g} as={sources * finger * DIFFUSION_UM:.6g} "
            f"pd={2 * drains * (finger + DIFFUSION_UM):.6g} ps={2 * sources * (finger + DIFFUSION_UM):.6g} "
            f"nrd={DIFFUSION_UM / width:.6g} nrs={DIFFUSION_UM / width:.6g} sa=0 sb=0 sd=0 mult=1")


def header(corner, seed=None):
    lines = model_lines(corner, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
