# a student's klayout.db script with a bug: it raises before writing anything
import klayout.db as db

ly = db.Layout()
top = ly.create_cell("olk_dom_and2_k")
width = None
top.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, width * 8, 3.78))
