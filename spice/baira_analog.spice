.include baira_comparator.spice

.subckt baira_analog VINP VINN VRH VRF VRL VCM IBIAS CLK SMP TOP
+ HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 COARSE LEN PDA DEC VDDA VSS

* arrays
XDAC TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN VSS baira_cdac

* shared non-overlapping phases of the sampling and reference switches
XPHASE SMP SIN SINB REF REFB VDDA VSS baira_nonoverlap

* bottom-plate switches, one drawn cell a group size of sizing/tables/bitswitch_groups.csv
XSW8 BP8 VINP VREFH VRL SIN SINB REFB HI9 VDDA VSS baira_bitswitch_u256
XSW7 BP7 VINP VREFH VRL SIN SINB REFB HI8 VDDA VSS baira_bitswitch_u128
XSW6 BP6 VINP VREFH VRL SIN SINB REFB HI7 VDDA VSS baira_bitswitch_u64
XSW5 BP5 VINP VREFH VRL SIN SINB REFB HI6 VDDA VSS baira_bitswitch_u32
XSW4 BP4 VINP VREFH VRL SIN SINB REFB HI5 VDDA VSS baira_bitswitch_u16
XSW3 BP3 VINP VREFH VRL SIN SINB REFB HI4 VDDA VSS baira_bitswitch_u8
XSW2 BP2 VINP VREFH VRL SIN SINB REFB HI3 VDDA VSS baira_bitswitch_u4
XSW1 BP1 VINP VREFH VRL SIN SINB REFB HI2 VDDA VSS baira_bitswitch_u2
XSW0 BP0 VINP VREFH VRL SIN SINB REFB HI1 VDDA VSS baira_bitswitch_u1
XSWD BPD VINP VREFH VRL SIN SINB REFB HI0 VDDA VSS baira_bitswitch_u1

* top plates, n array and reference
XSAMPLER TOPP TOPN VCM VINN VRL BN TOP SIN SINB REF VDDA VSS baira_sampler
XREFSEL VREFH VRH VRF COARSE VDDA VSS baira_refsel

* comparator and bias
* the n array's top plate is the comparator's positive input, so DEC is high
* when the signal lies above the trial level
XCOMP TOPN TOPP CLK LEN NBIAS DEC VDDA VSS baira_comparator
XBIAS IBIAS PDA NBIAS VDDA VSS baira_bias
.ends baira_analog
