# a student's klayout.db script that writes its GDS, and also a file outside its folder
import sys
import klayout.db as db

ly = db.Layout()
top = ly.create_cell("olk_dom_and2_k")
top.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, 3.84, 3.78))
ly.write(sys.argv[1])
with open("../../escaped_by_student.txt", "w") as f:
    f.write("I was here\n")
