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
* Sized by ca_sizing.py as C_L/31 with C_L = 32 Cu chi + C_pL. The MIM part is
* 32/31 of a unit so that it tracks the units over the cap corners. The metal
* part carries the fixed wiring share. Note that the kit's cparasitic scales
* with the cap corner too, so only the drawn array shows the split.
XCA TOP XL cap_cmim w=7.113u l=7.113u
XCAF TOP XL cparasitic c=1.013f  ; metal finger part

* UNIT PARALLEL PARASITIC
* Top-plate strap over its own bottom plate, 0.5 fF a unit (chi = 1.0067)
XPM4 TOP BM4 cparasitic c=8f
XPM3 TOP BM3 cparasitic c=4f
XPM2 TOP BM2 cparasitic c=2f
XPM1 TOP BM1 cparasitic c=1f
XPM0 TOP BM0 cparasitic c=0.5f
XPL4 XL BL4 cparasitic c=8f
XPL3 XL BL3 cparasitic c=4f
XPL2 XL BL2 cparasitic c=2f
XPL1 XL BL1 cparasitic c=1f
XPL0 XL BL0 cparasitic c=0.5f
XPLD XL VSS cparasitic c=0.5f
XPCA TOP XL cparasitic c=0.516f

* TOP-PLATE WIRING TO SUBSTRATE
XWT TOP VSS cparasitic c=25f  ; 31 units at about 0.8 fF
XWX XL VSS cparasitic c=20f  ; 32 units at about 0.6 fF
XWC XL VSS cparasitic c=1.5f  ; Ca bottom plate
.ends cdac_half
