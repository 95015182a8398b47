import re
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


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
