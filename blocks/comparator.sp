.subckt comparator VDD VREF VSS EN CLK INP INN Q QB

XPRE VDD VREF VSS EN INP INN OUTP OUTN preamp
XLATCH VDD VSS CLK OUTP OUTN Q QB strongarm

* WIRE LOAD ESTIMATE
* About 30 um of Metal2 from each preamp output to the latch input.
XCWP OUTP VSS cparasitic c=5f
XCWN OUTN VSS cparasitic c=5f

.ends comparator
