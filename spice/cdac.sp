.subckt cdac TOP TOPL BM4 BM3 BM2 BM1 BM0 BS BL4 BL3 BL2 BL1 BL0 BT VSS

* MSB ARRAY
* Every unit is its own 4 x 4 um instance, so each draws its own mismatch.
XMSB16_1 TOP BM4 cap_cmim w=4u l=4u
XMSB16_2 TOP BM4 cap_cmim w=4u l=4u
XMSB16_3 TOP BM4 cap_cmim w=4u l=4u
XMSB16_4 TOP BM4 cap_cmim w=4u l=4u
XMSB16_5 TOP BM4 cap_cmim w=4u l=4u
XMSB16_6 TOP BM4 cap_cmim w=4u l=4u
XMSB16_7 TOP BM4 cap_cmim w=4u l=4u
XMSB16_8 TOP BM4 cap_cmim w=4u l=4u
XMSB16_9 TOP BM4 cap_cmim w=4u l=4u
XMSB16_10 TOP BM4 cap_cmim w=4u l=4u
XMSB16_11 TOP BM4 cap_cmim w=4u l=4u
XMSB16_12 TOP BM4 cap_cmim w=4u l=4u
XMSB16_13 TOP BM4 cap_cmim w=4u l=4u
XMSB16_14 TOP BM4 cap_cmim w=4u l=4u
XMSB16_15 TOP BM4 cap_cmim w=4u l=4u
XMSB16_16 TOP BM4 cap_cmim w=4u l=4u
XMSB8_1 TOP BM3 cap_cmim w=4u l=4u
XMSB8_2 TOP BM3 cap_cmim w=4u l=4u
XMSB8_3 TOP BM3 cap_cmim w=4u l=4u
XMSB8_4 TOP BM3 cap_cmim w=4u l=4u
XMSB8_5 TOP BM3 cap_cmim w=4u l=4u
XMSB8_6 TOP BM3 cap_cmim w=4u l=4u
XMSB8_7 TOP BM3 cap_cmim w=4u l=4u
XMSB8_8 TOP BM3 cap_cmim w=4u l=4u
XMSB4_1 TOP BM2 cap_cmim w=4u l=4u
XMSB4_2 TOP BM2 cap_cmim w=4u l=4u
XMSB4_3 TOP BM2 cap_cmim w=4u l=4u
XMSB4_4 TOP BM2 cap_cmim w=4u l=4u
XMSB2_1 TOP BM1 cap_cmim w=4u l=4u
XMSB2_2 TOP BM1 cap_cmim w=4u l=4u
XMSB1 TOP BM0 cap_cmim w=4u l=4u
XSAMPLE TOP BS cap_cmim w=4u l=4u

* LSB ARRAY
XLSB16_1 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_2 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_3 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_4 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_5 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_6 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_7 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_8 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_9 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_10 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_11 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_12 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_13 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_14 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_15 TOPL BL4 cap_cmim w=4u l=4u
XLSB16_16 TOPL BL4 cap_cmim w=4u l=4u
XLSB8_1 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_2 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_3 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_4 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_5 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_6 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_7 TOPL BL3 cap_cmim w=4u l=4u
XLSB8_8 TOPL BL3 cap_cmim w=4u l=4u
XLSB4_1 TOPL BL2 cap_cmim w=4u l=4u
XLSB4_2 TOPL BL2 cap_cmim w=4u l=4u
XLSB4_3 TOPL BL2 cap_cmim w=4u l=4u
XLSB4_4 TOPL BL2 cap_cmim w=4u l=4u
XLSB2_1 TOPL BL1 cap_cmim w=4u l=4u
XLSB2_2 TOPL BL1 cap_cmim w=4u l=4u
XLSB1 TOPL BL0 cap_cmim w=4u l=4u
XTERM TOPL BT cap_cmim w=4u l=4u

* ATTENUATION CAPACITOR
* About 20% above the ideal 32/31 units, so the LSB array never weighs less
* than ideal whatever sits on TOPL. Alpha corrects the excess. The side is set
* on the extracted array, wiring included, to put w near 26.8 LSB-array codes.
XCA TOP TOPL cap_cmim w=4.48u l=4.48u

.ends cdac
