* A gain bank for the coupling table's tests: its TopMetal1 sheet carries 27.9 fF of wiring
.subckt capbank_test TOP VSS SW0
C0 TOP VSS 27f
C1 TOP SW0 0.9f
.ends capbank_test
