import json
import os
import tempfile
from pathlib import Path


def umask():
    """The process's file-creation mask, read without setting it where Linux shows it."""
    try:
        for line in Path("/proc/self/status").read_text().split("\n"):
            if line.startswith("Umask:"):
                return int(line.split()[1], 8)
    except (OSError, ValueError, IndexError):
        pass
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def write_atomic(path, text):
    """Write text or bytes to a temporary file beside path and rename it, so a failed run leaves no half-written file.
    The file gets the permissions of the user's umask, as an ordinary write would give it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb" if isinstance(text, bytes) else "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o666 & ~umask())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def read_object(path, what, error):
    """The JSON object in a file; a missing or garbled file raises `error` with a message that names `what`."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} file {path} does not exist") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{what} file {path} is garbled: {problem}") from None
    if not isinstance(data, dict):
        raise error(f"{what} file {path} is garbled: it holds no JSON object")
    return data
