# a student's klayout.db script that never finishes
import klayout.db as db

ly = db.Layout()
top = ly.create_cell("olk_dom_and2_k")
x = 0
while True:
    x += 1
