.include $ROOT/spice/baira_comparator.spice

.subckt baira_analog VINP VINN VRH VRF VRL VCM IBIAS CLK SMP TOP
+ HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 COARSE LEN PDA DEC VDDA VSS

* arrays
XDAC TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN VSS baira_cdac

* bottom-plate switches, widths from the group rows of sizing/tables/switch_sizes.csv
XSW8 BP8 VINP VREFH VRL SMP HI9 VDDA VSS baira_bitswitch wn_in=40.96u wp_in=40.96u
+ wn_hi=7.68u wp_hi=7.68u wn_lo=5.12u wd=1.0u
XSW7 BP7 VINP VREFH VRL SMP HI8 VDDA VSS baira_bitswitch wn_in=20.48u wp_in=20.48u
+ wn_hi=3.84u wp_hi=3.84u wn_lo=2.56u wd=0.5u
XSW6 BP6 VINP VREFH VRL SMP HI7 VDDA VSS baira_bitswitch wn_in=10.24u wp_in=10.24u
+ wn_hi=1.92u wp_hi=1.92u wn_lo=1.28u wd=0.3u
XSW5 BP5 VINP VREFH VRL SMP HI6 VDDA VSS baira_bitswitch wn_in=5.12u wp_in=5.12u
+ wn_hi=0.96u wp_hi=0.96u wn_lo=0.64u wd=0.3u
XSW4 BP4 VINP VREFH VRL SMP HI5 VDDA VSS baira_bitswitch wn_in=2.56u wp_in=2.56u
+ wn_hi=0.48u wp_hi=0.48u wn_lo=0.32u wd=0.3u
XSW3 BP3 VINP VREFH VRL SMP HI4 VDDA VSS baira_bitswitch wn_in=1.28u wp_in=1.28u
+ wn_hi=0.30u wp_hi=0.30u wn_lo=0.30u wd=0.3u
XSW2 BP2 VINP VREFH VRL SMP HI3 VDDA VSS baira_bitswitch wn_in=0.64u wp_in=0.64u
+ wn_hi=0.30u wp_hi=0.30u wn_lo=0.30u wd=0.3u
XSW1 BP1 VINP VREFH VRL SMP HI2 VDDA VSS baira_bitswitch wn_in=0.32u wp_in=0.32u
+ wn_hi=0.30u wp_hi=0.30u wn_lo=0.30u wd=0.3u
XSW0 BP0 VINP VREFH VRL SMP HI1 VDDA VSS baira_bitswitch wn_in=0.30u wp_in=0.30u
+ wn_hi=0.30u wp_hi=0.30u wn_lo=0.30u wd=0.3u
XSWD BPD VINP VREFH VRL SMP HI0 VDDA VSS baira_bitswitch wn_in=0.3u wp_in=0.3u
+ wn_hi=0.3u wp_hi=0.3u wn_lo=0.3u wd=0.3u

* top plates, n array and reference
XSAMPLER TOPP TOPN VCM VINN VRL BN TOP SMP VDDA VSS baira_sampler
XREFSEL VREFH VRH VRF COARSE VDDA VSS baira_refsel

* comparator and bias
* the n array's top plate is the comparator's positive input, so DEC is high
* when the signal lies above the trial level
XCOMP TOPN TOPP CLK LEN NBIAS DEC VDDA VSS baira_comparator
XBIAS IBIAS PDA NBIAS VDDA VSS baira_bias
.ends baira_analog
