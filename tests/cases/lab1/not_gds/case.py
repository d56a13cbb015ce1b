"""A text file named .gds."""


def make(ref, out):
    p = out / "submission.gds"
    p.write_text("this is my layout, I drew it in PowerPoint\n" * 20)
    return p
