"""Issue 12 item 6: a lab's picture holds its cells and kit neighbours, and stays small."""
from PIL import Image

from olkeep import pictures


def test_lab2_picture_beside_the_kit_and2(tmp_path):
    panels = pictures._panels("lab2")
    assert [t.split()[0] for t, *_ in panels] == ["olk_domfl_and2", "kit"]
    assert panels[1][0].startswith("kit sg13g2_and2_1 (5 sites)")
    out = pictures.draw_lab("lab2", tmp_path)
    assert out.stat().st_size < 300_000
    w, h = Image.open(out).size
    assert w > h          # one row
