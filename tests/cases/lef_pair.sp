* A two-port block for the tests of layout/lef.py (tests/test_lef.py): input A, output Y.
.subckt pair A Y
R1 A Y 1k
.ends pair
