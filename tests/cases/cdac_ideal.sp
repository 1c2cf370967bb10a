* bridge array with 4 x 4 um units, Ca of 4.46 x 4.46 um, no parasitics
.subckt cdac TOP TOPL BM4 BM3 BM2 BM1 BM0 BS BL4 BL3 BL2 BL1 BL0 BT VSS
XCA TOPL TOP cap_cmim w=4.46u l=4.46u
XM4A TOP BM4 cap_cmim w=4u l=4u
XM4B TOP BM4 cap_cmim w=4u l=4u
XM4C TOP BM4 cap_cmim w=4u l=4u
XM4D TOP BM4 cap_cmim w=4u l=4u
XM4E TOP BM4 cap_cmim w=4u l=4u
XM4F TOP BM4 cap_cmim w=4u l=4u
XM4G TOP BM4 cap_cmim w=4u l=4u
XM4H TOP BM4 cap_cmim w=4u l=4u
XM4I TOP BM4 cap_cmim w=4u l=4u
XM4J TOP BM4 cap_cmim w=4u l=4u
XM4K TOP BM4 cap_cmim w=4u l=4u
XM4L TOP BM4 cap_cmim w=4u l=4u
XM4M TOP BM4 cap_cmim w=4u l=4u
XM4N TOP BM4 cap_cmim w=4u l=4u
XM4O TOP BM4 cap_cmim w=4u l=4u
XM4P TOP BM4 cap_cmim w=4u l=4u
XM3A TOP BM3 cap_cmim w=4u l=4u
XM3B TOP BM3 cap_cmim w=4u l=4u
XM3C TOP BM3 cap_cmim w=4u l=4u
XM3D TOP BM3 cap_cmim w=4u l=4u
XM3E TOP BM3 cap_cmim w=4u l=4u
XM3F TOP BM3 cap_cmim w=4u l=4u
XM3G TOP BM3 cap_cmim w=4u l=4u
XM3H TOP BM3 cap_cmim w=4u l=4u
XM2A TOP BM2 cap_cmim w=4u l=4u
XM2B TOP BM2 cap_cmim w=4u l=4u
XM2C TOP BM2 cap_cmim w=4u l=4u
XM2D TOP BM2 cap_cmim w=4u l=4u
XM1A TOP BM1 cap_cmim w=4u l=4u
XM1B TOP BM1 cap_cmim w=4u l=4u
XM0A TOP BM0 cap_cmim w=4u l=4u
XSA TOP BS cap_cmim w=4u l=4u
XL4A TOPL BL4 cap_cmim w=4u l=4u
XL4B TOPL BL4 cap_cmim w=4u l=4u
XL4C TOPL BL4 cap_cmim w=4u l=4u
XL4D TOPL BL4 cap_cmim w=4u l=4u
XL4E TOPL BL4 cap_cmim w=4u l=4u
XL4F TOPL BL4 cap_cmim w=4u l=4u
XL4G TOPL BL4 cap_cmim w=4u l=4u
XL4H TOPL BL4 cap_cmim w=4u l=4u
XL4I TOPL BL4 cap_cmim w=4u l=4u
XL4J TOPL BL4 cap_cmim w=4u l=4u
XL4K TOPL BL4 cap_cmim w=4u l=4u
XL4L TOPL BL4 cap_cmim w=4u l=4u
XL4M TOPL BL4 cap_cmim w=4u l=4u
XL4N TOPL BL4 cap_cmim w=4u l=4u
XL4O TOPL BL4 cap_cmim w=4u l=4u
XL4P TOPL BL4 cap_cmim w=4u l=4u
XL3A TOPL BL3 cap_cmim w=4u l=4u
XL3B TOPL BL3 cap_cmim w=4u l=4u
XL3C TOPL BL3 cap_cmim w=4u l=4u
XL3D TOPL BL3 cap_cmim w=4u l=4u
XL3E TOPL BL3 cap_cmim w=4u l=4u
XL3F TOPL BL3 cap_cmim w=4u l=4u
XL3G TOPL BL3 cap_cmim w=4u l=4u
XL3H TOPL BL3 cap_cmim w=4u l=4u
XL2A TOPL BL2 cap_cmim w=4u l=4u
XL2B TOPL BL2 cap_cmim w=4u l=4u
XL2C TOPL BL2 cap_cmim w=4u l=4u
XL2D TOPL BL2 cap_cmim w=4u l=4u
XL1A TOPL BL1
+ cap_cmim w=4u l=4u
XL1B TOPL BL1 cap_cmim w=4u l=4u
XL0A TOPL BL0 cap_cmim w=4u l=4u
XTA TOPL BT cap_cmim w=4u l=4u
.ends cdac
