"""An empty file named .gds."""


def make(ref, out):
    p = out / "submission.gds"
    p.write_bytes(b"")
    return p
