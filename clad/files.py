from __future__ import annotations

import os
from pathlib import Path


def write_atomically(path: Path, text: str):
    # the temporary name starts with a dot so that a *.lef or *.v glob never picks it up
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
