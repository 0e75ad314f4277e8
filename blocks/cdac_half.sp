.subckt cdac_half TOP XL BM4 BM3 BM2 BM1 BM0 BL4 BL3 BL2 BL1 BL0 VSS

* MSB HALF ON TOP
* 7 x 7 um units, 74.6 fF each, kept one instance a unit for matching
XM4A TOP BM4 cap_cmim w=7u l=7u
XM4B TOP BM4 cap_cmim w=7u l=7u
XM4C TOP BM4 cap_cmim w=7u l=7u
XM4D TOP BM4 cap_cmim w=7u l=7u
XM4E TOP BM4 cap_cmim w=7u l=7u
XM4F TOP BM4 cap_cmim w=7u l=7u
XM4G TOP BM4 cap_cmim w=7u l=7u
XM4H TOP BM4 cap_cmim w=7u l=7u
XM4I TOP BM4 cap_cmim w=7u l=7u
XM4J TOP BM4 cap_cmim w=7u l=7u
XM4K TOP BM4 cap_cmim w=7u l=7u
XM4L TOP BM4 cap_cmim w=7u l=7u
XM4M TOP BM4 cap_cmim w=7u l=7u
XM4N TOP BM4 cap_cmim w=7u l=7u
XM4O TOP BM4 cap_cmim w=7u l=7u
XM4P TOP BM4 cap_cmim w=7u l=7u
XM3A TOP BM3 cap_cmim w=7u l=7u
XM3B TOP BM3 cap_cmim w=7u l=7u
XM3C TOP BM3 cap_cmim w=7u l=7u
XM3D TOP BM3 cap_cmim w=7u l=7u
XM3E TOP BM3 cap_cmim w=7u l=7u
XM3F TOP BM3 cap_cmim w=7u l=7u
XM3G TOP BM3 cap_cmim w=7u l=7u
XM3H TOP BM3 cap_cmim w=7u l=7u
XM2A TOP BM2 cap_cmim w=7u l=7u
XM2B TOP BM2 cap_cmim w=7u l=7u
XM2C TOP BM2 cap_cmim w=7u l=7u
XM2D TOP BM2 cap_cmim w=7u l=7u
XM1A TOP BM1 cap_cmim w=7u l=7u
XM1B TOP BM1 cap_cmim w=7u l=7u
XM0A TOP BM0 cap_cmim w=7u l=7u

* LSB HALF ON XL
XL4A XL BL4 cap_cmim w=7u l=7u
XL4B XL BL4 cap_cmim w=7u l=7u
XL4C XL BL4 cap_cmim w=7u l=7u
XL4D XL BL4 cap_cmim w=7u l=7u
XL4E XL BL4 cap_cmim w=7u l=7u
XL4F XL BL4 cap_cmim w=7u l=7u
XL4G XL BL4 cap_cmim w=7u l=7u
XL4H XL BL4 cap_cmim w=7u l=7u
XL4I XL BL4 cap_cmim w=7u l=7u
XL4J XL BL4 cap_cmim w=7u l=7u
XL4K XL BL4 cap_cmim w=7u l=7u
XL4L XL BL4 cap_cmim w=7u l=7u
XL4M XL BL4 cap_cmim w=7u l=7u
XL4N XL BL4 cap_cmim w=7u l=7u
XL4O XL BL4 cap_cmim w=7u l=7u
XL4P XL BL4 cap_cmim w=7u l=7u
XL3A XL BL3 cap_cmim w=7u l=7u
XL3B XL BL3 cap_cmim w=7u l=7u
XL3C XL BL3 cap_cmim w=7u l=7u
XL3D XL BL3 cap_cmim w=7u l=7u
XL3E XL BL3 cap_cmim w=7u l=7u
XL3F XL BL3 cap_cmim w=7u l=7u
XL3G XL BL3 cap_cmim w=7u l=7u
XL3H XL BL3 cap_cmim w=7u l=7u
XL2A XL BL2 cap_cmim w=7u l=7u
XL2B XL BL2 cap_cmim w=7u l=7u
XL2C XL BL2 cap_cmim w=7u l=7u
XL2D XL BL2 cap_cmim w=7u l=7u
XL1A XL BL1 cap_cmim w=7u l=7u
XL1B XL BL1 cap_cmim w=7u l=7u
XL0A XL BL0 cap_cmim w=7u l=7u
XLDM XL VSS cap_cmim w=7u l=7u  ; dummy LSB, makes C_L 32 units

* ATTENUATION CAPACITOR
* The MIM part is 32/31 of a unit, so it tracks the units over the cap corners.
* The drawn metal part between the TOP and XL straps carries the fixed share of
* C_L over 31. Both come from ca_sizing.py on the extracted array.
XCA TOP XL cap_cmim w=7.115u l=7.115u
.ends cdac_half
