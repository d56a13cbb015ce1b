"""Views of the built reference cells: LEF (lef.py), Liberty (liberty.py, from char.py's
ngspice runs), Verilog (verilog.py). Everything flows from olkeep.build.build_lab's GDS and
the lab inputs (roles.py); nothing holds a figure of a particular cell."""
