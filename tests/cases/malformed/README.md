Malformed lab inputs, one fault each; tests/test_inputs.py asserts each is refused with
file and line. good.cdl + good.csv is the clean baseline every case is derived from
(`*.cdl` pair with good.csv, `*.csv` pair with good.cdl; finger_too_wide.csv pairs with wide.cdl).
