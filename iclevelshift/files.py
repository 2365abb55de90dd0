import os
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path):
    """Yield a temporary path beside path, renamed onto path only if the block ends without an exception."""
    path = Path(path)

    # The temporary file keeps the suffix because KLayout picks the format from it, and it sits in the
    # target folder so that the rename cannot cross file systems. A failed write leaves the old file as it was.
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.tmp{path.suffix}")
    try:
        yield temporary
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def write_text(path, text):
    with replacing(path) as temporary:
        temporary.write_text(text, newline="\n")
