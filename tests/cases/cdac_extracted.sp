* one MIM a line, binary by area, Ca, four wiring capacitors and a shorted dummy, in the extraction's format
.subckt cdac TOP TOPL BM4 BM3 BM2 BM1 BM0 BS BL4 BL3 BL2 BL1 BL0 BT VSS
Cw0 BM0 TOP 1e-15
Cw1 BM4 TOPL 5e-16
Cw2 TOP VSS 3e-15
Cw3 TOPL VSS 2e-15
X0 TOP BM4 cap_cmim l=8u w=8u
X1 TOP BM3 cap_cmim l=8u w=4u
X2 TOP BM2 cap_cmim l=4u w=4u
X3 TOP BM1 cap_cmim l=4u w=2u
X4 TOP BM0 cap_cmim l=2u w=2u
X5 TOP BS cap_cmim l=2u w=2u
X6 TOPL BL4 cap_cmim l=8u w=8u
X7 TOPL BL3 cap_cmim l=8u w=4u
X8 TOPL BL2 cap_cmim l=4u w=4u
X9 TOPL BL1 cap_cmim l=4u w=2u
X10 TOPL BL0 cap_cmim l=2u w=2u
X11 TOPL BT cap_cmim l=2u w=2u
X12 TOP TOPL cap_cmim l=4.5u w=4.5u
X13 VSS VSS cap_cmim l=4u w=4u
.ends cdac
