.subckt cdac_driver VREF VSS D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0

* The PMOS n-well is tied to VREF, its own source. A well on VDD would carry the
* VDD ripple onto the bottom plates through the body and the drain junctions.
* D swings 0 to VDD, and VDD is never below 1.08 V, so the PMOS is off with its
* gate at least 80 mV above its source.
* One finger is NMOS 0.5/0.13 and PMOS 1.5/0.13, both about 1.8 kohm at
* slow_cold, so rise and fall settle alike. Each half is scaled by the units on
* its own plate, because BL4 carries the same 1.19 pF as BM4.
* The 16- and 8-unit plates take fingers of 1 and 3 um (two round one B drain,
* and one), because the extraction makes every finger a device that the
* converter benches evaluate at every iteration. In on-resistance at 50 mV and
* slow_cold, the wider NMOS fingers are about 10% stronger than the PMOS, and the
* PMOS about 2% weaker than with 1.5 um fingers.

* MSB HALF
XMP9 B9 D9 VREF VREF sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; BM4, 16 units (1.19 pF): about 450 ohm at slow_cold, two 3 um fingers round one B drain
XMN9 B9 D9 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; about 10% below the PMOS resistance at slow_cold
XMP8 B8 D8 VREF VREF sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; BM3, 8 units: half the MSB, same time constant
XMN8 B8 D8 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 10% below the PMOS resistance at slow_cold
XMP7 B7 D7 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; BM2, 4 units: one finger, same time constant
XMN7 B7 D7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches the PMOS resistance
XMP6 B6 D6 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; BM1, 2 units: one finger, oversized to keep one cell
XMN6 B6 D6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches the PMOS resistance
XMP5 B5 D5 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; BM0, 1 unit: one finger, oversized to keep one cell
XMN5 B5 D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches the PMOS resistance

* LSB HALF
XMP4 B4 D4 VREF VREF sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; BL4, 16 units: at half this size the BL4 to BL3 move took 9.4 ns
XMN4 B4 D4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  ; about 10% below the PMOS resistance at slow_cold
XMP3 B3 D3 VREF VREF sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; BL3, 8 units: as BM3
XMN3 B3 D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 10% below the PMOS resistance at slow_cold
XMP2 B2 D2 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; BL2, 4 units: as BM2
XMN2 B2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches the PMOS resistance
XMP1 B1 D1 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; BL1, 2 units: as BM1
XMN1 B1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches the PMOS resistance
XMP0 B0 D0 VREF VREF sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  ; BL0, 1 unit: as BM0
XMN0 B0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; matches the PMOS resistance
.ends cdac_driver
