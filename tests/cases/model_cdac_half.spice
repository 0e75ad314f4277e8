* cdac_half, extracted by Magic
.subckt cdac_half TOP XL BM4 BM3 BM2 BM1 BM0 BL4 BL3 BL2 BL1 BL0 VSS
X0 TOP BM4 cap_cmim l=7u w=7u
X1 XL BL4 cap_cmim l=7u w=7u
X2 VSS VSS cap_cmim l=7u w=7u
X3 XL BL4 cap_cmim l=7u w=7u
X4 VSS VSS cap_cmim l=7u w=7u
X5 VSS VSS cap_cmim l=7u w=7u
X6 VSS VSS cap_cmim l=7u w=7u
X7 XL BL4 cap_cmim l=7u w=7u
X8 VSS VSS cap_cmim l=7u w=7u
X9 VSS VSS cap_cmim l=7u w=7u
X10 VSS VSS cap_cmim l=7u w=7u
X11 TOP BM2 cap_cmim l=7u w=7u
X12 TOP BM4 cap_cmim l=7u w=7u
X13 TOP BM3 cap_cmim l=7u w=7u
X14 VSS VSS cap_cmim l=7u w=7u
X15 XL BL3 cap_cmim l=7u w=7u
X16 VSS VSS cap_cmim l=7u w=7u
X17 XL BL4 cap_cmim l=7u w=7u
X18 XL BL2 cap_cmim l=7u w=7u
X19 XL BL3 cap_cmim l=7u w=7u
X20 TOP BM3 cap_cmim l=7u w=7u
X21 TOP BM4 cap_cmim l=7u w=7u
X22 XL BL4 cap_cmim l=7u w=7u
X23 XL BL1 cap_cmim l=7u w=7u
X24 VSS VSS cap_cmim l=7u w=7u
X25 VSS VSS cap_cmim l=7u w=7u
X26 TOP BM2 cap_cmim l=7u w=7u
X27 VSS VSS cap_cmim l=7u w=7u
X28 VSS VSS cap_cmim l=7u w=7u
X29 TOP BM3 cap_cmim l=7u w=7u
X30 XL BL1 cap_cmim l=7u w=7u
X31 XL BL4 cap_cmim l=7u w=7u
X32 XL BL0 cap_cmim l=7u w=7u
X33 VSS VSS cap_cmim l=7u w=7u
X34 VSS VSS cap_cmim l=7u w=7u
X35 VSS VSS cap_cmim l=7u w=7u
X36 VSS VSS cap_cmim l=7u w=7u
X37 VSS VSS cap_cmim l=7u w=7u
X38 XL BL4 cap_cmim l=7u w=7u
X39 TOP BM4 cap_cmim l=7u w=7u
X40 TOP BM4 cap_cmim l=7u w=7u
X41 VSS VSS cap_cmim l=7u w=7u
X42 TOP XL cap_cmim l=7.115u w=7.115u
X43 TOP BM4 cap_cmim l=7u w=7u
X44 XL VSS cap_cmim l=7u w=7u
X45 XL BL4 cap_cmim l=7u w=7u
X46 XL BL4 cap_cmim l=7u w=7u
X47 TOP BM1 cap_cmim l=7u w=7u
X48 VSS VSS cap_cmim l=7u w=7u
X49 TOP BM3 cap_cmim l=7u w=7u
X50 TOP BM4 cap_cmim l=7u w=7u
X51 VSS VSS cap_cmim l=7u w=7u
X52 TOP BM4 cap_cmim l=7u w=7u
X53 VSS VSS cap_cmim l=7u w=7u
X54 XL BL3 cap_cmim l=7u w=7u
X55 XL BL2 cap_cmim l=7u w=7u
X56 XL BL3 cap_cmim l=7u w=7u
X57 TOP BM2 cap_cmim l=7u w=7u
X58 VSS VSS cap_cmim l=7u w=7u
X59 XL BL4 cap_cmim l=7u w=7u
X60 VSS VSS cap_cmim l=7u w=7u
X61 VSS VSS cap_cmim l=7u w=7u
X62 VSS VSS cap_cmim l=7u w=7u
X63 VSS VSS cap_cmim l=7u w=7u
X64 VSS VSS cap_cmim l=7u w=7u
X65 VSS VSS cap_cmim l=7u w=7u
X66 VSS VSS cap_cmim l=7u w=7u
X67 TOP BM4 cap_cmim l=7u w=7u
X68 TOP BM3 cap_cmim l=7u w=7u
X69 TOP BM1 cap_cmim l=7u w=7u
X70 VSS VSS cap_cmim l=7u w=7u
X71 XL BL4 cap_cmim l=7u w=7u
X72 XL BL4 cap_cmim l=7u w=7u
X73 VSS VSS cap_cmim l=7u w=7u
X74 VSS VSS cap_cmim l=7u w=7u
X75 XL BL3 cap_cmim l=7u w=7u
X76 TOP BM4 cap_cmim l=7u w=7u
X77 TOP BM0 cap_cmim l=7u w=7u
X78 VSS VSS cap_cmim l=7u w=7u
X79 TOP BM4 cap_cmim l=7u w=7u
X80 VSS VSS cap_cmim l=7u w=7u
X81 XL BL3 cap_cmim l=7u w=7u
X82 XL BL4 cap_cmim l=7u w=7u
X83 VSS VSS cap_cmim l=7u w=7u
X84 TOP BM3 cap_cmim l=7u w=7u
X85 XL BL2 cap_cmim l=7u w=7u
X86 XL BL4 cap_cmim l=7u w=7u
X87 VSS VSS cap_cmim l=7u w=7u
X88 VSS VSS cap_cmim l=7u w=7u
X89 TOP BM4 cap_cmim l=7u w=7u
X90 VSS VSS cap_cmim l=7u w=7u
X91 VSS VSS cap_cmim l=7u w=7u
X92 VSS VSS cap_cmim l=7u w=7u
X93 VSS VSS cap_cmim l=7u w=7u
X94 VSS VSS cap_cmim l=7u w=7u
X95 TOP BM3 cap_cmim l=7u w=7u
X96 XL BL2 cap_cmim l=7u w=7u
X97 VSS VSS cap_cmim l=7u w=7u
X98 VSS VSS cap_cmim l=7u w=7u
X99 VSS VSS cap_cmim l=7u w=7u
X100 VSS VSS cap_cmim l=7u w=7u
X101 TOP BM3 cap_cmim l=7u w=7u
X102 TOP BM4 cap_cmim l=7u w=7u
X103 VSS VSS cap_cmim l=7u w=7u
X104 XL BL4 cap_cmim l=7u w=7u
X105 TOP BM4 cap_cmim l=7u w=7u
X106 TOP BM2 cap_cmim l=7u w=7u
X107 XL BL3 cap_cmim l=7u w=7u
X108 XL BL3 cap_cmim l=7u w=7u
X109 TOP BM4 cap_cmim l=7u w=7u
X110 XL BL4 cap_cmim l=7u w=7u
X111 TOP BM4 cap_cmim l=7u w=7u
Cw0 BL0 BL1 4.29874e-15
Cw1 BL0 BL2 2.36847e-15
Cw2 BL0 BL3 1.54002e-15
Cw3 BL0 BL4 3.84792e-15
Cw4 BL0 VSS 5.72921e-15
Cw5 BL0 XL 7.9294e-16
Cw6 BL1 BL2 8.39272e-15
Cw7 BL1 BL3 2.8003e-16
Cw8 BL1 BL4 8.21746e-15
Cw9 BL1 VSS 1.012e-14
Cw10 BL1 XL 1.47074e-15
Cw11 BL2 BL3 1.51273e-14
Cw12 BL2 BL4 1.45214e-14
Cw13 BL2 VSS 1.58569e-14
Cw14 BL2 XL 3.06558e-15
Cw15 BL3 BL4 4.36267e-14
Cw16 BL3 VSS 1.78682e-14
Cw17 BL3 XL 6.09791e-15
Cw18 BL4 TOP 2.075e-17
Cw19 BL4 VSS 4.09346e-14
Cw20 BL4 XL 1.24321e-14
Cw21 BM0 BM1 3.96759e-15
Cw22 BM0 BM2 2.38304e-15
Cw23 BM0 BM3 1.55785e-15
Cw24 BM0 BM4 4.04552e-15
Cw25 BM0 TOP 7.9294e-16
Cw26 BM0 VSS 5.03953e-15
Cw27 BM1 BM2 8.17842e-15
Cw28 BM1 BM3 3.8102e-16
Cw29 BM1 BM4 8.43998e-15
Cw30 BM1 TOP 1.47071e-15
Cw31 BM1 VSS 8.85981e-15
Cw32 BM1 XL 5.71e-18
Cw33 BM2 BM3 1.51546e-14
Cw34 BM2 BM4 1.45146e-14
Cw35 BM2 TOP 3.06344e-15
Cw36 BM2 VSS 1.26985e-14
Cw37 BM2 XL 3.22228e-15
Cw38 BM3 BM4 4.33319e-14
Cw39 BM3 TOP 6.09574e-15
Cw40 BM3 VSS 1.65038e-14
Cw41 BM3 XL 2.40789e-15
Cw42 BM4 TOP 1.22578e-14
Cw43 BM4 VSS 3.64318e-14
Cw44 BM4 XL 4.27347e-15
Cw45 TOP VSS 1.56537e-14
Cw46 TOP XL 1.99606e-15
Cw47 VSS XL 1.9204e-14
.ends cdac_half
