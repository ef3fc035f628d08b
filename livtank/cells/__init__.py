import errno
import os
import re
from pathlib import Path

KLAYOUT_ERRNO = re.compile(r"\(errno=(\d+)\)")


class WriteError(RuntimeError):
    """An output file or folder that could not be written."""

    def __init__(self, path, reason):
        super().__init__(f"cannot write {path}: {reason}")


def _reason(error):
    if isinstance(error, OSError) and error.strerror:
        return error.strerror
    text = str(error)
    # klayout names the errno inside its own message
    found = KLAYOUT_ERRNO.search(text)
    if found:
        return os.strerror(int(found.group(1)))
    return text.removesuffix(" in Layout.write")


def make_folder(path):
    try:
        Path(path).mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WriteError(path, _reason(error)) from None


def write_layout(layout, path):
    if Path(path).is_dir():
        raise WriteError(path, os.strerror(errno.EISDIR))
    try:
        layout.write(str(path))
    except RuntimeError as error:
        raise WriteError(path, _reason(error)) from None


def write_text(path, text):
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise WriteError(path, _reason(error)) from None
