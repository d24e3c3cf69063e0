* baira comparator, preamplifier and latch

.subckt baira_comparator INP INN CLK LEN NBIAS DEC VDDA VSS

XPRE INP INN OUTP OUTN NBIAS VDDA VSS baira_preamp
XLATCH OUTP OUTN CLK LEN DEC VDDA VSS baira_latch

* preamp to latch, about 20 um of metal2 each
CWIREP OUTP VSS 2f
CWIREN OUTN VSS 2f

.ends baira_comparator
