.include $ROOT/spice/baira_comparator.spice

.subckt baira_analog VINP VINN VRH VRF VRL VCM IBIAS CLK SMP TOP
+ HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 COARSE LEN PDA DEC VDDA VSS

* arrays
XDAC TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN VSS baira_cdac

* shared non-overlapping phases of the sampling and reference switches
XPHASE SMP SIN SINB REF REFB VDDA VSS baira_nonoverlap

* bottom-plate switches, one row of sizing/tables/bitswitch_groups.csv a group
XSW8 BP8 VINP VREFH VRL SIN SINB REFB HI9 VDDA VSS baira_bitswitch wn_in=64.0u wp_in=64.0u
+ wn_hi=7.7u wp_hi=7.7u wn_lo=5.15u wd=0.3u
XSW7 BP7 VINP VREFH VRL SIN SINB REFB HI8 VDDA VSS baira_bitswitch wn_in=32.25u wp_in=32.25u
+ wn_hi=3.85u wp_hi=3.85u wn_lo=2.6u wd=0.3u
XSW6 BP6 VINP VREFH VRL SIN SINB REFB HI7 VDDA VSS baira_bitswitch wn_in=16.35u wp_in=16.35u
+ wn_hi=1.95u wp_hi=1.95u wn_lo=1.3u wd=0.3u
XSW5 BP5 VINP VREFH VRL SIN SINB REFB HI6 VDDA VSS baira_bitswitch wn_in=8.4u wp_in=8.4u
+ wn_hi=1.0u wp_hi=1.0u wn_lo=0.65u wd=0.3u
XSW4 BP4 VINP VREFH VRL SIN SINB REFB HI5 VDDA VSS baira_bitswitch wn_in=4.4u wp_in=4.4u
+ wn_hi=0.5u wp_hi=0.5u wn_lo=0.35u wd=0.3u
XSW3 BP3 VINP VREFH VRL SIN SINB REFB HI4 VDDA VSS baira_bitswitch wn_in=2.45u wp_in=2.45u
+ wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u
XSW2 BP2 VINP VREFH VRL SIN SINB REFB HI3 VDDA VSS baira_bitswitch wn_in=1.45u wp_in=1.45u
+ wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u
XSW1 BP1 VINP VREFH VRL SIN SINB REFB HI2 VDDA VSS baira_bitswitch wn_in=0.95u wp_in=0.95u
+ wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u
XSW0 BP0 VINP VREFH VRL SIN SINB REFB HI1 VDDA VSS baira_bitswitch wn_in=0.7u wp_in=0.7u
+ wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u
XSWD BPD VINP VREFH VRL SIN SINB REFB HI0 VDDA VSS baira_bitswitch wn_in=0.7u wp_in=0.7u
+ wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u

* top plates, n array and reference
XSAMPLER TOPP TOPN VCM VINN VRL BN TOP SIN SINB REF VDDA VSS baira_sampler
XREFSEL VREFH VRH VRF COARSE VDDA VSS baira_refsel

* comparator and bias
* the n array's top plate is the comparator's positive input, so DEC is high
* when the signal lies above the trial level
XCOMP TOPN TOPP CLK LEN NBIAS DEC VDDA VSS baira_comparator
XBIAS IBIAS PDA NBIAS VDDA VSS baira_bias
.ends baira_analog
