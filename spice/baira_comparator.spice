* baira comparator, preamplifier and latch
* the wires between them are drawn in the core, whose extraction carries them

.subckt baira_comparator INP INN CLK LEN NBIAS DEC VDDA VSS

XPRE INP INN OUTP OUTN NBIAS VDDA VSS baira_preamp
XLATCH OUTP OUTN CLK LEN DEC VDDA VSS baira_latch

.ends baira_comparator
