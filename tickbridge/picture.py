import struct
import zlib
from pathlib import Path


def add_text(path, key, text):
    """Put a tEXt chunk just before IEND, so that the picture names what drew it."""
    path = Path(path)
    data = path.read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    path.write_bytes(data[:end] + chunk + data[end:])
