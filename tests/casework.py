import re
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def deck_params(path):
    """The numeric .param values of a deck or include file, in SI units."""
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            for name, number, scale in re.findall(r"(\w+)=(-?[\d.]+(?:e-?\d+)?)(p|f|m|u|n)?(?=\s|$)", line):
                found[name] = float(number) * {"p": 1e-12, "f": 1e-15, "m": 1e-3, "u": 1e-6, "n": 1e-9, "": 1}[scale]
    return found


def variant(folder, case, name, **values):
    """A copy of the macro-model tests/cases/CASE.spice with some of its .param lines set."""
    text = (CASES / f"{case}.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^\.param {key}=.*$", f".param {key}={value!r}", text, flags=re.M)
        assert count == 1, f"{case} has no parameter {key}"
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def figures(results, key):
    """The figures of one pooled run, or the exception that the run raised."""
    if isinstance(results[key], Exception):
        raise results[key]
    return results[key]
