# ----------------------------------------------------------------------------
# __init__.py : umbis package
# ----------------------------------------------------------------------------

from pathlib import Path

__version__ = "0.1.0"

PROJECT_ROOT = Path(__file__).resolve().parents[1]


class UmbisError(Exception):
    """A fault in the project's inputs that the command reports and exits on."""


def write_text_atomically(path, text):
    """Writes through a temporary beside the file, so a failure leaves nothing half-written."""
    path = Path(path)
    partial = path.with_name(f".{path.name}.partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        # On a read-only file system the clean-up fails as well, and its
        # error must not hide the first one.
        try:
            partial.unlink(missing_ok=True)
        except OSError:
            pass
        raise UmbisError(f"cannot write {path} ({error.strerror})") from None
